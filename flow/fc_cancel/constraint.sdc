# ------------------------------------------------------------------------------
# constraint.sdc    fc_cancel timing at the mode H clock
# ------------------------------------------------------------------------------

current_design fc_cancel

# Port budget helper of the sign-off tool
if {[info procs at_mean_arrival] eq ""} {
    source /opt/signoff/sdc.tcl
}

# ==============================================================================
# Clock
# ==============================================================================

# Mode H is timed at its real 2.048 MHz period. Mode L runs the same logic at
# 128 kHz, so it is covered. The setup uncertainty of 5 ns (1% of the period)
# is held for the jitter of the off-chip source and of the clock buffer in
# fc_clockgen, which no Liberty table knows.
set clk_period 488.28

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 5.0 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ==============================================================================
# Electrical
# ==============================================================================

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs
set_max_fanout 8 [current_design]

# ==============================================================================
# Port budgets
# ==============================================================================

# The comparators decide on STROBE, which rises just after the falling edge of
# clk, and their SR latches hold y1 and y2 until the next strobe. Decisions
# (within 5 ns of STROBE) and the release of rst_n (a quarter period after a
# rising edge) therefore arrive by 55% of the period at most. The input budget
# is 60%, and no credit is taken for the half period that the decisions hold
# after a rising edge, so the hold budget is zero.
set input_max  [expr {0.60 * $clk_period}]
set input_min  0.0

# The code is captured on the next rising edge of clk, which leaves the
# receiver's wiring and setup 40% of the period. It is held on the same edge
# with no credit for skew between the two.
set output_max [expr {0.40 * $clk_period}]
set output_min 0.0

set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max $input_max  $inputs
set_input_delay  {*}$outside -min $input_min  $inputs
set_output_delay {*}$outside -max $output_max $outputs
set_output_delay {*}$outside -min $output_min $outputs
