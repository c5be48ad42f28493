firstcascade first-integrator settling after a full-scale step
* ------------------------------------------------------------------------------
* int1_settle.sp    integrator 1 settling and wrong-way kick, mode H
* ------------------------------------------------------------------------------

* A -FS input sampled in P1 and Y1 = +1 in P2 step the Cs1 bottom plates by
* 0.6 V on each side, the largest charge of the loop. The deck runs twice. The
* second run holds the step clock's P2 ten times longer, and its step is the
* reference for the first run's settling error.

.include $ROOT/ip/fc_integrator1.spice
.include $ROOT/ip/fc_integrator2.spice

* The neighbours' schematics, for a configuration that lists only the drawn
* integrator. Where they are cells, signoff puts its own copies in their place.
.include $ROOT/ip/fc_bias.spice
.include $ROOT/ip/fc_clockgen.spice
.include $ROOT/ip/fc_dacdrive.spice
.include $ROOT/ip/fc_comparator.spice
.include $ROOT/ip/fc_ota2.spice
.include $ROOT/ip/fc_sc2.spice

.param tclk    = {1/2.048meg}
.param stretch = 1
.param tstart  = 20n
.param nreset  = 10
.param trel    = {tstart + (nreset - 0.25)*tclk}
.param tstep   = {tstart + nreset*tclk}
.param tnext   = {tstep + (1 + stretch)*tclk/2}
.param tstop   = {tnext + 20n}
.csparam tclk   = {tclk}
.csparam tstep  = {tstep}
.csparam tstop  = {tstop}
.csparam vhalf  = {vdd/2}

* ==============================================================================
* Supply, references and bias current
* ==============================================================================

* The supply pin is decoupled by 1 nF, as on a board, so that the clock
* drivers' current spikes do not ride on the bare 50 ohm node.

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

* -FS differential
Vinp   inp_src 0 0.3
Rinp   inp_src vinp 1k
Vinn   inn_src 0 0.9
Rinn   inn_src vinn 1k

* The reset clocks and the step clock's P1 come from the pulse trains. Each
* CLK edge is two half-swing ramps in series, so that no timestep crosses a
* whole gate transition in one trial. The third source in series ends the
* step clock's P2, late in the second run.
Vclk   clk_src clk_mid pulse(0 {vdd/2} {tstart} 0.5n 0.5n {tclk/2 - 0.5n} {tclk} {nreset + 1})
Vclk2  clk_mid clk_end pulse(0 {vdd/2} {tstart + 0.5n} 0.5n 0.5n {tclk/2 - 0.5n} {tclk} {nreset + 1})
Vend   clk_end 0 pwl(0 0 {tnext} 0 {tnext + 0.5n} {vdd/2} {tnext + 1n} {vdd})
Rclk   clk_src clk 50

* stage-1 decision held at +1, stage 2's at -1
Vy1    y1_src 0 {vdd}
Ry1    y1_src y1 1k
Vy2    y2_src 0 0
Ry2    y2_src y2 1k

* released in the middle of the last reset clock's P2
Vrst   rst_src 0 pwl(0 {vdd} {trel} {vdd} {trel + 1n} 0)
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

* Every plate of both networks floats in the non-overlap gap. A 1 Tohm shunt
* on each node, far below junction leakage, keeps those nodes defined.
.options rshunt=1e12

.control
save v1p v1n clk p2d vinp vinn vrefp vrefn

* normal clock
tran 1n $&tstop 0 2n
if length(time) < 100
  echo "int1_settle: transient did not run"
  quit 1
end
let v1 = v(v1p) - v(v1n)
let vin = v(vinp) - v(vinn)
let vref = v(vrefp) - v(vrefn)
meas tran t_p1_end when v(clk)=$&vhalf fall=1 td=$&tstep
meas tran t_p2d_on when v(p2d)=$&vhalf rise=1 td=$&tstep
meas tran t_p2_end when v(clk)=$&vhalf rise=1 td=$&t_p2d_on
let t_sample = t_p1_end - 10n
meas tran vin_diff find vin at=$&t_sample
meas tran v1_start find v1 at=$&t_p1_end
meas tran v1_end find v1 at=$&t_p2_end
meas tran v1_peak max v1 from=$&t_p2d_on to=$&t_p2_end
meas tran t_back when v1=$&v1_start fall=1 td=$&t_p2d_on
meas tran vref_diff find vref at=$&t_p2_end
let step = v1_end - v1_start
let kick = 1e3*(v1_peak - v1_start)
let back = 1e9*(t_back - t_p2d_on)
set step_fast = "$&step"
set kick_mv = "$&kick"
set kick_ns = "$&back"
set vin_diff = "$&vin_diff"
set vref_diff = "$&vref_diff"

* step clock's P2 ten times longer
alterparam stretch = 10
reset
let tstop_slow = tstep + 11*tclk/2 + 20n
set tstop_slow = "$&tstop_slow"
tran 1n $tstop_slow 0 2n
let v1 = v(v1p) - v(v1n)
meas tran t_p1_slow when v(clk)=$&vhalf fall=1 td=$&tstep
meas tran t_p2d_slow when v(p2d)=$&vhalf rise=1 td=$&tstep
meas tran t_p2_slow when v(clk)=$&vhalf rise=1 td=$&t_p2d_slow
meas tran v1_start_slow find v1 at=$&t_p1_slow
meas tran v1_end_slow find v1 at=$&t_p2_slow
let step_slow = v1_end_slow - v1_start_slow

let settle_pct = 100*abs(($step_fast - step_slow)/step_slow)
let a1_fit = step_slow/($vin_diff - $vref_diff)
let step_mv = 1e3*step_slow
echo "settle_pct = $&settle_pct"
echo "kick_mv = $kick_mv"
echo "kick_ns = $kick_ns"
echo "a1_fit = $&a1_fit"
echo "step_mv = $&step_mv"
.endc

.end
