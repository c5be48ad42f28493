firstcascade integrator common mode after power-up in reset
* ------------------------------------------------------------------------------
* startup.sp    OTA output common mode 64 clocks after a supply ramp
* ------------------------------------------------------------------------------

* Supply, references, bias current and reset ramp up together from zero. The
* clock starts once the supply is up, and the common mode of both OTAs is read
* late in P1 of the 64th clock.

.include $ROOT/ip/fc_integrator1.spice
.include $ROOT/ip/fc_integrator2.spice

.param tclk    = {1/2.048meg}
.param tramp   = 10u
.param tstart  = {tramp + 20n}
.param nclocks = 64
.param tread   = {tstart + (nclocks - 0.5)*tclk - 10n}
.param tstop   = {tread + 20n}
.csparam tread = {tread}
.csparam tstop = {tstop}

* ==============================================================================
* Supply, references and bias current
* ==============================================================================

* The supply pin is decoupled by 1 nF, as on a board. Without it the clock
* drivers' current spikes on the bare 50 ohm node stop ngspice with a
* timestep too small.

Vdd    vdd_src  0 pwl(0 0 {tramp} {vdd})
Rdd    vdd_src  vdd 50
Cdd    vdd      0   1n
Vrefp  refp_src 0 pwl(0 0 {tramp} 0.9)
Rrefp  refp_src vrefp 100
Vrefn  refn_src 0 pwl(0 0 {tramp} 0.3)
Rrefn  refn_src vrefn 100
Vcm    cm_src   0 pwl(0 0 {tramp} 0.6)
Rcm    cm_src   vcm 100
Iref   0 iref pwl(0 0 {tramp} 5u)
Riref  iref 0 20meg

* mode H and reset held high from the start
Vmode  mode_src 0 pwl(0 0 {tramp} {vdd})
Rmode  mode_src mode_h 1k
Vrst   rst_src 0 pwl(0 0 {tramp} {vdd})
Rrst   rst_src rst 1k

* ==============================================================================
* Input, clock and decisions
* ==============================================================================

* input at mid-scale
Vinp   inp_src 0 pwl(0 0 {tramp} 0.6)
Rinp   inp_src vinp 1k
Vinn   inn_src 0 pwl(0 0 {tramp} 0.6)
Rinn   inn_src vinn 1k

* Each CLK edge is two half-swing ramps in series, so that no timestep
* crosses a whole gate transition in one trial.
Vclk   clk_src clk_mid pulse(0 {vdd/2} {tstart} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
Vclk2  clk_mid 0 pulse(0 {vdd/2} {tstart + 0.5n} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
Rclk   clk_src clk 50

* Decisions alternate in the loop, so the DAC branches are driven from fixed
* opposite levels here. Their charge has no common-mode part either way.
Vy1    y1_src 0 pwl(0 0 {tramp} {vdd})
Ry1    y1_src y1 1k
Vy2    y2_src 0 0
Ry2    y2_src y2 1k

* ==============================================================================
* Bias, clocks and integrators
* ==============================================================================

Xbias  iref mode_h vbn vbp vbpc vbnc vdd 0 fc_bias
Xclock clk rst p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd 0 fc_clockgen
Xdac1  y1 p2d dp dpb dn dnb vdd 0 fc_dacdrive
Xdac2y y1 p2d ap apb an anb vdd 0 fc_dacdrive
Xdac2f y2 p2d fp fpb fn fnb vdd 0 fc_dacdrive

Xint1  vinp vinn vrefp vrefn vcm v1p v1n vbn vbp vbpc vbnc
+      p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst vdd 0 fc_integrator1
Xint2  v1p v1n vrefp vrefn vcm v2p v2n vbn vbp vbpc vbnc
+      p1 p1b p1d p1db p2 p2b p2d p2db ap apb an anb fp fpb fn fnb rst vdd 0 fc_integrator2

* comparator inputs and estimated wire loads on the integrator outputs
Xcmp1  v1p v1n strobe rst q1 q1b vdd 0 fc_comparator
Xcmp2  v2p v2n strobe rst q2 q2b vdd 0 fc_comparator
Cw_v1p v1p 0 20f
Cw_v1n v1n 0 20f
Cw_v2p v2p 0 8f
Cw_v2n v2n 0 8f

* ==============================================================================
* Analysis
* ==============================================================================

* floating plates in the non-overlap gap, as in int1_settle
.options rshunt=1e12

* Trapezoidal integration at reltol=1e-3, as in the whole-modulator
* benches, with the step held to 10 ns through the supply ramp and between
* the edges. RST is held through the whole run, and the step grid of those
* benches is left out. Without it the four corners completed and the
* common mode moved by 0.24 mV at most (firstcascade failures, 2.17).
* Against gear at reltol=1e-4 with a 2 ns step the common mode moved by
* 0.55 mV at tt, and by 1.1 mV at tt from gear to trapezoidal at 1e-3.
* With a 30 ns step the run stopped during the ramp at ss_cold, near 0.44 V
* of supply.
.options reltol=1e-3 method=trap

.control
save v1p v1n v2p v2n vcm
tran 1n $&tstop 0 10n
if length(time) < 100
  echo "startup: transient did not run"
  quit 1
end
let cm1 = (v(v1p) + v(v1n))/2 - v(vcm)
let cm2 = (v(v2p) + v(v2n))/2 - v(vcm)
meas tran cm1_end find cm1 at=$&tread
meas tran cm2_end find cm2 at=$&tread
let cm1_error_mv = 1e3*abs(cm1_end)
let cm2_error_mv = 1e3*abs(cm2_end)
let cm_error_mv = cm1_error_mv
if cm2_error_mv > cm1_error_mv
  let cm_error_mv = cm2_error_mv
end
echo "cm_error_mv = $&cm_error_mv"
echo "cm1_error_mv = $&cm1_error_mv"
echo "cm2_error_mv = $&cm2_error_mv"
.endc

.end
