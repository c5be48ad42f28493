firstcascade stage-2 coefficients from a short transient, mode H
* ------------------------------------------------------------------------------
* sc2_ratio.sp    stage-2 weights on V1, Y1 and Y2, mode H
* ------------------------------------------------------------------------------

* Integrator 2 runs eight clocks after reset on a bench V1 and bench
* decisions that cover every sign of Y1 and Y2 and five levels of V1. The
* deck records V1, V2 and the decisions, and tools/sc2_post.py fits each
* clock's step of V2 to them.

.include $ROOT/ip/fc_integrator2.spice

.param tclk    = {1/2.048meg}
.param tstart  = 20n
.param nreset  = 2
.param nclocks = 8
.param trel    = {tstart + (nreset - 0.25)*tclk}
.param tstop   = {tstart + (nreset + nclocks)*tclk + 3*tclk/4 + 20n}
.csparam tclk   = {tclk}
.csparam tstart = {tstart}
.csparam trel   = {trel}
.csparam tstop  = {tstop}

* V1 is held through P1 of each clock and moves in the middle of P2. The
* decisions move in the middle of P1, ahead of P2D. Clock k after reset
* starts at t0 + k tclk.
.param t0  = {tstart + nreset*tclk}
.param tv  = {t0 - tclk/4}
.param ty  = {t0 + tclk/4}
.param edge = 2n

* V1, differential, for the eight clocks
.param v1a = 0.1
.param v1b = 0.1
.param v1c = -0.1
.param v1d = -0.1
.param v1e = 0.2
.param v1f = -0.2
.param v1g = 0
.param v1h = 0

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
* V1, clock, decisions and reset
* ==============================================================================

* V1 through the closed-loop output resistance of a driver
Vv1p   v1p_src 0 pwl(0 0.6
+ {tv} 0.6 {tv + edge} {0.6 + v1a/2}
+ {tv + 1*tclk} {0.6 + v1a/2} {tv + 1*tclk + edge} {0.6 + v1b/2}
+ {tv + 2*tclk} {0.6 + v1b/2} {tv + 2*tclk + edge} {0.6 + v1c/2}
+ {tv + 3*tclk} {0.6 + v1c/2} {tv + 3*tclk + edge} {0.6 + v1d/2}
+ {tv + 4*tclk} {0.6 + v1d/2} {tv + 4*tclk + edge} {0.6 + v1e/2}
+ {tv + 5*tclk} {0.6 + v1e/2} {tv + 5*tclk + edge} {0.6 + v1f/2}
+ {tv + 6*tclk} {0.6 + v1f/2} {tv + 6*tclk + edge} {0.6 + v1g/2}
+ {tv + 7*tclk} {0.6 + v1g/2} {tv + 7*tclk + edge} {0.6 + v1h/2})
Rv1p   v1p_src v1p 1k
Vv1n   v1n_src 0 pwl(0 0.6
+ {tv} 0.6 {tv + edge} {0.6 - v1a/2}
+ {tv + 1*tclk} {0.6 - v1a/2} {tv + 1*tclk + edge} {0.6 - v1b/2}
+ {tv + 2*tclk} {0.6 - v1b/2} {tv + 2*tclk + edge} {0.6 - v1c/2}
+ {tv + 3*tclk} {0.6 - v1c/2} {tv + 3*tclk + edge} {0.6 - v1d/2}
+ {tv + 4*tclk} {0.6 - v1d/2} {tv + 4*tclk + edge} {0.6 - v1e/2}
+ {tv + 5*tclk} {0.6 - v1e/2} {tv + 5*tclk + edge} {0.6 - v1f/2}
+ {tv + 6*tclk} {0.6 - v1f/2} {tv + 6*tclk + edge} {0.6 - v1g/2}
+ {tv + 7*tclk} {0.6 - v1g/2} {tv + 7*tclk + edge} {0.6 - v1h/2})
Rv1n   v1n_src v1n 1k

* Each CLK edge is two half-swing ramps in series, so that no timestep
* crosses a whole gate transition in one trial.
Vclk   clk_src clk_mid pulse(0 {vdd/2} {tstart} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
Vclk2  clk_mid 0 pulse(0 {vdd/2} {tstart + 0.5n} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
Rclk   clk_src clk 50
.include $ROOT/benches/step_grid.inc
Xgrid  0 bench_step_grid t0={tstart} half={tclk/2}

* decisions through a comparator's output resistance, (Y1, Y2) by clock:
* (+,-) (-,-) (-,+) (+,+) (+,+) (-,-) (-,+) (+,-)
Vy1    y1_src 0 pwl(0 0
+ {ty} 0 {ty + edge} {vdd}
+ {ty + 1*tclk} {vdd} {ty + 1*tclk + edge} 0
+ {ty + 3*tclk} 0 {ty + 3*tclk + edge} {vdd}
+ {ty + 5*tclk} {vdd} {ty + 5*tclk + edge} 0
+ {ty + 7*tclk} 0 {ty + 7*tclk + edge} {vdd})
Ry1    y1_src y1 1k
Vy2    y2_src 0 pwl(0 0
+ {ty + 2*tclk} 0 {ty + 2*tclk + edge} {vdd}
+ {ty + 5*tclk} {vdd} {ty + 5*tclk + edge} 0
+ {ty + 6*tclk} 0 {ty + 6*tclk + edge} {vdd}
+ {ty + 7*tclk} {vdd} {ty + 7*tclk + edge} 0)
Ry2    y2_src y2 1k

* released in the middle of the last reset clock's P2
Vrst   rst_src 0 pwl(0 {vdd} {trel} {vdd} {trel + 0.5n} {vdd/2} {trel + 1n} 0)
Rrst   rst_src rst 1k

* ==============================================================================
* Integrator 2 and its neighbours
* ==============================================================================

Xbias  iref mode_h vbn vbp vbpc vbnc vdd 0 fc_bias
Xclock clk rst p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd 0 fc_clockgen
Xdac2y y1 p2d ap apb an anb vdd 0 fc_dacdrive
Xdac2f y2 p2d fp fpb fn fnb vdd 0 fc_dacdrive

Xint2  v1p v1n vrefp vrefn vcm v2p v2n vbn vbp vbpc vbnc
+      p1 p1b p1d p1db p2 p2b p2d p2db ap apb an anb fp fpb fn fnb rst vdd 0 fc_integrator2

* next stage: the stage-2 comparator
Xcmp2  v2p v2n strobe rst q2 q2b vdd 0 fc_comparator
Cw_v2p v2p 0 8f
Cw_v2n v2n 0 8f

* ==============================================================================
* Analysis
* ==============================================================================

* floating plates in the non-overlap gap, as in int1_settle
.options rshunt=1e12

* reltol=1e-3 and the breakpoint grid, as in the whole-modulator benches.
* The fitted interstage error of sample 1 at tt moved by 0.0013 % against
* reltol=1e-4 with a 2 ns step, at 37 % less CPU time.
.options reltol=1e-3

* Each operating point goes to source stepping at once. Gmin stepping on
* the floating CMFB lines took a fifth of the CPU time of sample 2.
.options gminsteps=0

* The CMFB line floats at DC, so the run starts from the outputs at VCM and
* the CMFB line at VBN, as in ota1_offset. VBN is read from a first 2 ns run
* that starts from a guess, because a plain operating point failed in a
* quarter of the mismatch samples.
.param vbn_start = 0.45
.ic v(v2p)=0.6 v(v2n)=0.6 v(xint2.cmfb)={vbn_start}

.control
* VBN from a short first run
tran 1n 2n
let vbn_op = v(vbn)[0]
if vbn_op < 0.2 or vbn_op > 0.8
  echo "sc2_ratio: VBN of $&vbn_op V in the first run"
  quit 1
end
alterparam vbn_start = $&vbn_op
reset

save clk rst v1p v1n v2p v2n y1 y2 vdd vrefp vrefn
tran 1n $&tstop 0 10n
let tend = time[length(time) - 1]
if tend < 0.999*tstop
  echo "sc2_ratio: transient stopped at $&tend s"
  quit 1
end

meas tran vdd_pin avg v(vdd) from=$&tstart to=$&tstop
let reference = v(vrefp) - v(vrefn)
meas tran vref_diff avg reference from=$&tstart to=$&tstop
echo "vdd_pin = $&vdd_pin" > sc2_info.txt
echo "vref_diff = $&vref_diff" >> sc2_info.txt

let clock = v(clk)
let reset = v(rst)
let v1 = v(v1p) - v(v1n)
let v2 = v(v2p) - v(v2n)
let dec1 = v(y1)
let dec2 = v(y2)
* Sixteen digits, so that two timepoints a few femtoseconds apart at a
* breakpoint of the step grid keep distinct times in the record.
set numdgt=16
set wr_singlescale
set wr_vecnames
wrdata sc2_samples.txt clock reset v1 v2 dec1 dec2
rusage all
.endc

.end
