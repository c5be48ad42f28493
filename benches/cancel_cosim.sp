cancellation logic in d_cosim behind two comparators
* ------------------------------------------------------------------------------
* cancel_cosim.sp    fc_cancel in Icarus driven by fc_comparator decisions
* ------------------------------------------------------------------------------

* build/cosim/fc_cancel.vvp must be compiled before this deck runs.

.param tper   = 50n
.param tclk   = 10n
.param nclk   = 26
.param vcm    = 0.6

* ==============================================================================
* Supplies, clock and reset
* ==============================================================================

VSUP VDDS 0   {vdd}
RSUP VDDS VDD 50
VCM  VCMS 0   {vcm}
RCM  VCMS VCM 100

* Each CLK edge is two half-swing ramps in series, so that no timestep
* crosses a whole gate transition in one trial.
VCLK CLKS CLKM pulse(0 {vdd/2} {tclk} 0.5n 0.5n {tper/2 - 0.5n} {tper})
VCLK2 CLKM 0 pulse(0 {vdd/2} {tclk + 0.5n} 0.5n 0.5n {tper/2 - 0.5n} {tper})
RCLK CLKS CLK 1k

* rst_n rises on a falling CLK edge, away from the sampling edge
VRST RSTS 0 pwl(0 0 {tclk + 2.5*tper} 0 {tclk + 2.5*tper + 1n} {vdd})
RRST RSTS RSTN 1k

* ==============================================================================
* Stage decisions from slow analog inputs
* ==============================================================================

XCG CLK 0 P1 P1B P1D P1DB P2 P2B P2D P2DB STROBE VDD 0 fc_clockgen

* two sine inputs of unrelated periods give every pair of decisions
VA1 IN1S 0 sin({vcm} 0.05 {1/(6.3*tper)})
VA2 IN2S 0 sin({vcm} 0.05 {1/(4.7*tper)} 0 0 90)
RA1 IN1S IN1 1k
RA2 IN2S IN2 1k

* own reference, away from the phase-line loads that kick VCM
VREF REFS 0   {vcm}
RREF REFS REF 1k
XCMP1 IN1 REF STROBE 0 Q1 QB1 VDD 0 fc_comparator
XCMP2 IN2 REF STROBE 0 Q2 QB2 VDD 0 fc_comparator

* switch gates on every phase line, about 0.3 pF each
.subckt nline G VCM
XM1 VCM G VCM 0 sg13_lv_nmos w=60u l=1u ng=12
* estimated wire load
C1  G 0 50f
.ends nline

.subckt pline G VCM VDD
XM1 VCM G VCM VDD sg13_lv_pmos w=60u l=1u ng=12
* estimated wire load
C1  G 0 50f
.ends pline

XL1 P1   VCM     nline
XL2 P1B  VCM VDD pline
XL3 P1D  VCM     nline
XL4 P1DB VCM VDD pline
XL5 P2   VCM     nline
XL6 P2B  VCM VDD pline
XL7 P2D  VCM     nline
XL8 P2DB VCM VDD pline

* ==============================================================================
* Cancellation logic
* ==============================================================================

AIN  [CLK Q1 Q2 RSTN] [CLK_D Y1_D Y2_D RSTN_D] to_logic
ALOG [RSTN_D Y2_D Y1_D CLK_D] [CODE2_D CODE1_D CODE0_D] cancel
AOUT [CODE0_D CODE1_D CODE2_D] [CODE0 CODE1 CODE2] to_analog

* One threshold for both levels. With a band between in_low and in_high the
* bridge passes an unknown level, and Verilog takes 0 to x and x to 1 as two
* rising edges, so every register would be clocked twice.
.model to_logic  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model cancel    d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/fc_cancel.vvp"]
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* ==============================================================================
* Analysis
* ==============================================================================

.tran 0.1n {tclk + nclk*tper} 0 1n
.save v(CLK) v(Q1) v(Q2) v(CODE0) v(CODE1) v(CODE2)

.csparam tper = {tper}
.csparam tclk = {tclk}
.csparam nclk = {nclk}

* Sample the decisions 2 ns before each rising CLK edge and the code 15 ns
* after it, and compare the code with the cascade's algebra. The loop starts
* at the first edge after rst_n rises, with the cleared registers as history.
* Errors count codes that failed to match, so a missing vector fails too.
.control
run
linearize v(Q1) v(Q2) v(CODE0) v(CODE1) v(CODE2)
let step    = time[1] - time[0]
let edge0   = tclk + 0.5e-9
let matches = 0
let checked = 0
let seen    = vector(4)
let b1_last = 0
let b2_last = 0
let k = 3
while k < nclk
  let iq = floor((edge0 + k*tper - 2e-9)/step + 0.5)
  let ic = floor((edge0 + k*tper + 15e-9)/step + 0.5)
  let b1 = v(Q1)[iq] gt 0.5
  let b2 = v(Q2)[iq] gt 0.5
  let code = -4*(v(CODE2)[ic] gt 0.5) + 2*(v(CODE1)[ic] gt 0.5) + (v(CODE0)[ic] gt 0.5)
  let expect = (2*b1_last - 1) - (2*b2 - 1) + (2*b2_last - 1)
  if code eq expect
    let matches = matches + 1
  end
  let slot = (expect + 3)/2
  let seen[slot] = seen[slot] + 1
  let checked = checked + 1
  let b1_last = b1
  let b2_last = b2
  let k = k + 1
end
let cosim_errors  = checked - matches
let codes_missing = (seen[0] eq 0) + (seen[1] eq 0) + (seen[2] eq 0) + (seen[3] eq 0)
echo "cosim_errors = $&cosim_errors"
echo "codes_checked = $&checked"
echo "codes_missing = $&codes_missing"
.endc

.end
