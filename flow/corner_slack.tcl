# ------------------------------------------------------------------------------
# corner_slack.tcl    worst slack of the routed fc_cancel at one corner
# ------------------------------------------------------------------------------

read_liberty $::env(FC_LIBERTY)
read_db $::env(FC_ODB)
read_spef $::env(FC_SPEF)

# Constraints on the built tree
set ::clock_tree_built 1
source $::env(FC_SDC)
set_propagated_clock [all_clocks]
set_operating_conditions -analysis_type on_chip_variation
sta::set_recovery_removal_checks_enabled 1

# A load set after the parasitics is only seen once they are read again
read_spef $::env(FC_SPEF)

# Unconstrained endpoints, loops or missing clocks would hide paths from the
# worst slack, so any finding of check_setup stops the session.
sta::redirect_string_begin
check_setup -verbose
set findings [string trim [sta::redirect_string_end]]
if {$findings ne ""} {
    puts $findings
    error "check_setup is not clean"
}

# Paths and figures
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

puts "corner = $::env(FC_CORNER)"
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
