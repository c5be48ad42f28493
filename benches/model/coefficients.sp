firstcascade integrator coefficients for the model, mode H
* ------------------------------------------------------------------------------
* coefficients.sp    both integrators stepped by bench decisions, mode H
* ------------------------------------------------------------------------------

* Both integrators are wired as in fc_modulator, but Y1 and Y2 come from the
* bench. Ten clocks follow reset, each with its own input level, so that
* a per-clock fit separates the input, decision, V1 and leakage weights of
* both stages while V1 and V2 stay within +-0.25 V. The comparators strobe
* on V1 and V2 as loads, and their outputs drive nothing.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/fc_integrator2.spice

.param tclk    = {1/2.048meg}
.param tstart  = 20n
.param nreset  = 3
.param nclocks = 10
.param trel    = {tstart + (nreset - 0.25)*tclk}
.param tstop   = {tstart + (nreset + nclocks)*tclk + 3*tclk/4}
.csparam tclk   = {tclk}
.csparam tstop  = {tstop}

* Clock k after reset starts at t0 + k tclk. The input moves in the middle
* of the P2 before it. The decisions move 2.5 ns after CLK falls, where a
* comparator decides, and are settled before P2D rises.
.param t0   = {tstart + nreset*tclk}
.param tx   = {t0 - tclk/4}
.param ty   = {t0 + tclk/2 + 2.5n}
.param edge = 0.5n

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

* differential input by clock after reset:
* -0.3 -0.1 -0.2 -0.3 0.3 -0.3 0 0.3 0.1 0.1
Vdiff  vin_diff 0 pwl(0 -0.3
+ {tx + 1*tclk} -0.3 {tx + 1*tclk + edge} -0.1
+ {tx + 2*tclk} -0.1 {tx + 2*tclk + edge} -0.2
+ {tx + 3*tclk} -0.2 {tx + 3*tclk + edge} -0.3
+ {tx + 4*tclk} -0.3 {tx + 4*tclk + edge} 0.3
+ {tx + 5*tclk} 0.3 {tx + 5*tclk + edge} -0.3
+ {tx + 6*tclk} -0.3 {tx + 6*tclk + edge} 0
+ {tx + 7*tclk} 0 {tx + 7*tclk + edge} 0.3
+ {tx + 8*tclk} 0.3 {tx + 8*tclk + edge} 0.1)
Rdiff  vin_diff 0 1meg
Vmid   mid 0 0.6
Einp   inp_src mid vin_diff 0  0.5
Einn   inn_src mid vin_diff 0 -0.5
Rinp   inp_src vinp 1k
Rinn   inn_src vinn 1k

* Each CLK edge is two half-swing ramps in series, so that no timestep
* crosses a whole gate transition in one trial.
Vclk   clk_src clk_mid pulse(0 {vdd/2} {tstart} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
Vclk2  clk_mid 0 pulse(0 {vdd/2} {tstart + 0.5n} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
Rclk   clk_src clk 50
.include $ROOT/benches/step_grid.inc
Xgrid  0 bench_step_grid t0={tstart} half={tclk/2}

* decisions through a comparator's output resistance, (Y1, Y2) by clock:
* (+,+) (-,+) (-,+) (-,-) (+,-) (+,-) (-,+) (-,-) (+,+) (+,+)
Vy1    y1_src 0 pwl(0 {vdd}
+ {ty + 1*tclk} {vdd} {ty + 1*tclk + edge} 0
+ {ty + 4*tclk} 0 {ty + 4*tclk + edge} {vdd}
+ {ty + 6*tclk} {vdd} {ty + 6*tclk + edge} 0
+ {ty + 8*tclk} 0 {ty + 8*tclk + edge} {vdd})
Ry1    y1_src y1 1k
Vy2    y2_src 0 pwl(0 {vdd}
+ {ty + 3*tclk} {vdd} {ty + 3*tclk + edge} 0
+ {ty + 6*tclk} 0 {ty + 6*tclk + edge} {vdd}
+ {ty + 7*tclk} {vdd} {ty + 7*tclk + edge} 0
+ {ty + 8*tclk} 0 {ty + 8*tclk + edge} {vdd})
Ry2    y2_src y2 1k

* released in the middle of the last reset clock's P2
Vrst   rst_src 0 pwl(0 {vdd} {trel} {vdd} {trel + 0.5n} {vdd/2} {trel + 1n} 0)
Rrst   rst_src rst 1k

* ==============================================================================
* Both stages as fc_modulator wires them
* ==============================================================================

Xbias  iref mode_h vbn vbp vbpc vbnc vdd 0 fc_bias
Xclock clk rst p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd 0 fc_clockgen

Xint1  vinp vinn vrefp vrefn vcm v1p v1n vbn vbp vbpc vbnc
+      p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst vdd 0 fc_integrator1
Xcmp1  v1p v1n strobe rst q1 q1b vdd 0 fc_comparator
Xdac1  y1 p2d dp dpb dn dnb vdd 0 fc_dacdrive

Xint2  v1p v1n vrefp vrefn vcm v2p v2n vbn vbp vbpc vbnc
+      p1 p1b p1d p1db p2 p2b p2d p2db ap apb an anb fp fpb fn fnb rst vdd 0 fc_integrator2
Xcmp2  v2p v2n strobe rst q2 q2b vdd 0 fc_comparator
Xdac2y y1 p2d ap apb an anb vdd 0 fc_dacdrive
Xdac2f y2 p2d fp fpb fn fnb vdd 0 fc_dacdrive

* wire loads of fc_modulator
Cw_v1p    v1p    0 20f
Cw_v1n    v1n    0 20f
Cw_v2p    v2p    0 8f
Cw_v2n    v2n    0 8f
Cw_vbn    vbn    0 40f
Cw_vbp    vbp    0 40f
Cw_vbpc   vbpc   0 40f
Cw_vbnc   vbnc   0 40f
Cw_p1     p1     0 40f
Cw_p1b    p1b    0 40f
Cw_p1d    p1d    0 40f
Cw_p1db   p1db   0 40f
Cw_p2     p2     0 40f
Cw_p2b    p2b    0 40f
Cw_p2d    p2d    0 40f
Cw_p2db   p2db   0 40f
Cw_strobe strobe 0 15f
Cw_y1     y1     0 15f
Cw_y2     y2     0 15f
Cw_dp     dp     0 15f
Cw_dpb    dpb    0 15f
Cw_dn     dn     0 15f
Cw_dnb    dnb    0 15f
Cw_ap     ap     0 10f
Cw_apb    apb    0 10f
Cw_an     an     0 10f
Cw_anb    anb    0 10f
Cw_fp     fp     0 10f
Cw_fpb    fpb    0 10f
Cw_fn     fn     0 10f
Cw_fnb    fnb    0 10f

* comparator outputs, the wire they drive in fc_modulator
Cq1    q1 0 15f
Cq2    q2 0 15f

* ==============================================================================
* Analysis
* ==============================================================================

* floating plates in the non-overlap gap, as in int1_settle
.options rshunt=1e12

* The whole-modulator benches' settings, but with the truncation tolerance
* cut to 1. At the default of 7 the run stopped with a timestep too small
* 60 to 80 ns into a P2 at Cs1 = 6 pF (ff_cold, and samples at tt), and
* took 1.5 times the CPU time with it cut.
.options reltol=1e-3 method=trap gminsteps=0 trtol=1

.control
save clk rst p2 p2d vinp vinn v1p v1n v2p v2n y1 y2 vdd
let step = tclk/16
tran $&step $&tstop
let tend = time[length(time) - 1]
if tend < 0.999*tstop
  echo "coefficients: transient stopped at $&tend s"
  quit 1
end

let clock = v(clk)
let reset = v(rst)
let phase2 = v(p2)
let phase2d = v(p2d)
let vin = v(vinp) - v(vinn)
let v1 = v(v1p) - v(v1n)
let v2 = v(v2p) - v(v2n)
let dec1 = v(y1)
let dec2 = v(y2)
let supply = v(vdd)
set numdgt=16
set wr_singlescale
set wr_vecnames
wrdata coefficients.txt clock reset phase2 phase2d vin v1 v2 dec1 dec2 supply
rusage all
.endc

.end
