firstcascade OTA1 input offset in the reset loop
* ------------------------------------------------------------------------------
* ota1_offset.sp    OTA1 untrimmed input offset, mode H
* ------------------------------------------------------------------------------

* RST closes each summing node onto the opposite output, so OTA1 runs at
* unity gain with its whole network, and V1 is its input offset. The clock
* keeps the switched-capacitor CMFB refreshed. V1 is averaged over P1 of the
* last clock, before the comparator strobes.

.include $ROOT/ip/fc_integrator1.spice
.include $ROOT/ip/fc_integrator2.spice

.param tclk    = {1/2.048meg}
.param tstart  = 20n
.param nclocks = 2
.param tread   = {tstart + (nclocks - 1)*tclk}
.param tstop   = {tread + tclk/2}
.csparam tclk   = {tclk}
.csparam tstart = {tstart}
.csparam tstop  = {tstop}
.csparam tread  = {tread}

* ==============================================================================
* Supply, references and bias current
* ==============================================================================

Vdd    vdd_src  0 {vdd}
Rdd    vdd_src  vdd 50
Cdd    vdd      0   1n
Vrefp  refp_src 0 0.9
Rrefp  refp_src vrefp 100
Vrefn  refn_src 0 0.3
Rrefn  refn_src vrefn 100
Vcm    cm_src   0 0.6
Rcm    cm_src   vcm 100
Iref   0 iref 5u
Riref  iref 0 20meg
Vmode  mode_src 0 {vdd}
Rmode  mode_src mode_h 1k

* ==============================================================================
* Input, clock, decisions and reset
* ==============================================================================

* input at mid-scale
Vinp   inp_src 0 0.6
Rinp   inp_src vinp 1k
Vinn   inn_src 0 0.6
Rinn   inn_src vinn 1k

* Each CLK edge is two half-swing ramps in series, so that no timestep
* crosses a whole gate transition in one trial.
Vclk   clk_src clk_mid pulse(0 {vdd/2} {tstart} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
Vclk2  clk_mid 0 pulse(0 {vdd/2} {tstart + 0.5n} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
Rclk   clk_src clk 50
.include $ROOT/benches/step_grid.inc
Xgrid  0 bench_step_grid t0={tstart} half={tclk/2}

* decisions held apart, as in the startup bench
Vy1    y1_src 0 {vdd}
Ry1    y1_src y1 1k
Vy2    y2_src 0 0
Ry2    y2_src y2 1k

Vrst   rst_src 0 {vdd}
Rrst   rst_src rst 1k

* ==============================================================================
* Integrator 1 and its neighbours
* ==============================================================================

Xbias  iref mode_h vbn vbp vbpc vbnc vdd 0 fc_bias
Xclock clk rst p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd 0 fc_clockgen
Xdac1  y1 p2d dp dpb dn dnb vdd 0 fc_dacdrive

Xint1  vinp vinn vrefp vrefn vcm v1p v1n vbn vbp vbpc vbnc
+      p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst vdd 0 fc_integrator1

* next stage: integrator 2 and the stage-1 comparator
Xcmp1  v1p v1n strobe rst q1 q1b vdd 0 fc_comparator
Xdac2y y1 p2d ap apb an anb vdd 0 fc_dacdrive
Xdac2f y2 p2d fp fpb fn fnb vdd 0 fc_dacdrive
Xint2  v1p v1n vrefp vrefn vcm v2p v2n vbn vbp vbpc vbnc
+      p1 p1b p1d p1db p2 p2b p2d p2db ap apb an anb fp fpb fn fnb rst vdd 0 fc_integrator2

* estimated wire loads, V1 to stage 2 and the comparator
Cw_v1p v1p 0 20f
Cw_v1n v1n 0 20f

* ==============================================================================
* Analysis
* ==============================================================================

* floating plates in the non-overlap gap, as in int1_settle
.options rshunt=1e12

* reltol=1e-3 and the breakpoint grid, as in the whole-modulator benches.
* The offset of sample 1 at tt moved by 0.9 uV against reltol=1e-4 with a
* 2 ns step, at 33 % less CPU time.
.options reltol=1e-3

* Each operating point goes to source stepping at once. Gmin stepping took
* about 3000 Newton iterations on the floating CMFB lines, two thirds of
* the CPU time of sample 2, for the same offset to the printed digit.
.options gminsteps=0

* The CMFB lines float at DC, so a plain operating point leaves them at 0 V
* and the outputs at the rail, and the refresh then takes about 12 clocks.
* The run starts instead from the outputs at VCM and the CMFB lines at VBN,
* which is the refreshed state. VBN is read from a first 2 ns run that
* starts from a guess, because a plain operating point failed in a quarter
* of the mismatch samples.
.param vbn_start = 0.45
.ic v(v1p)=0.6 v(v1n)=0.6 v(xint1.cmfb)={vbn_start}
.ic v(v2p)=0.6 v(v2n)=0.6 v(xint2.cmfb)={vbn_start}

.control
* VBN from a short first run
tran 1n 2n
let vbn_op = v(vbn)[0]
if vbn_op < 0.2 or vbn_op > 0.8
  echo "ota1_offset: VBN of $&vbn_op V in the first run"
  quit 1
end
set vbn_found = "$&vbn_op"
alterparam vbn_start = $&vbn_op
reset

save v1p v1n vcm
tran 1n $&tstop 0 10n
if length(time) < 100
  echo "ota1_offset: transient did not run"
  quit 1
end
let v1 = v(v1p) - v(v1n)
let cm1 = (v(v1p) + v(v1n))/2 - v(vcm)

* offset over P1 of the last clock, and its drift from the clock before
let t_from = tread + 20n
let t_to = t_from + tclk/2 - 40n
meas tran v1_last avg v1 from=$&t_from to=$&t_to
meas tran cm_last avg cm1 from=$&t_from to=$&t_to
let t_from = t_from - tclk
let t_to = t_to - tclk
meas tran v1_before avg v1 from=$&t_from to=$&t_to

let offset_mv = 1e3*v1_last
let drift_uv = 1e6*(v1_last - v1_before)
let cm_mv = 1e3*cm_last
echo "offset_mv = $&offset_mv"
echo "offset_drift_uv = $&drift_uv"
echo "cm_error_mv = $&cm_mv"
echo "vbn_start = $vbn_found"
.endc

.end
