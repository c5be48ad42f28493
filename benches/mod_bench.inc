* ------------------------------------------------------------------------------
* mod_bench.inc    whole-modulator DC bench, shared by both modes
* ------------------------------------------------------------------------------

.include $ROOT/ip/fc_integrator1.spice
.include $ROOT/ip/fc_integrator2.spice
.include $ROOT/ip/fc_modulator.spice

* Integration at reltol=1e-3, with a grid of breakpoints through
* the phase switching after each CLK edge and another through the supply
* ramp (step_grid.inc). Without the edge grid the run stopped with Newton
* at NaN about 10 ns after a rising CLK edge: at reltol=1e-3 and 5e-4
* within 1 to 68 clocks after reset, and at 1e-4 at clock 274 of 322 at
* ss_hot. At 1e-3 Newton's tolerance is about 0.6 mV at mid-rail; the DC
* figures of mode H at ss_hot moved by 0.02 % of full scale against a run
* at 1e-4, and by another 0.02 % from gear to trapezoidal integration,
* which takes a quarter less CPU time (firstcascade failures, 2.11 and
* 2.15).

* Gear integration since Cs1 = 6 pF. With the trapezoidal rule the run
* stopped with a timestep too small at ff_cold in the first reset clock and
* at ss_cold 1.5 ns after a falling CLK edge, both with the OTAs of
* the headroom repair (firstcascade failures, 5.5).
.options reltol=1e-3 method=gear

.param tclk     = {1/fclk}
.param tramp    = 5u
.param tstart   = {tramp + 1u}
.param trelease = {tstart + 64.25*tclk}
.param tstop    = {tstart + 322*tclk}
.csparam tclk     = {tclk}
.csparam tstart   = {tstart}
.csparam trelease = {trelease}
.csparam tstop    = {tstop}

* ==============================================================================
* Supply, references and bias current
* ==============================================================================

* Supply, references, bias current, input and mode ramp up together from
* zero with RST high, as on the chip. The operating point is then all zero,
* and no latch or switched-capacitor node starts undefined. The supply pin
* is decoupled by 1 nF, as on a board. On the bare pin the ramp stopped
* ngspice with a timestep too small at ss_cold, near 0.43 V.
Vdd     vdd_src  0 pwl(0 0 {tramp} {vdd})
Rdd     vdd_src  vdd 50
Cdd     vdd      0   1n
Vrefp   refp_src 0 pwl(0 0 {tramp} 0.9)
Rrefp   refp_src vrefp 100
Vrefn   refn_src 0 pwl(0 0 {tramp} 0.3)
Rrefn   refn_src vrefn 100
Vcm     cm_src   0 pwl(0 0 {tramp} 0.6)
Rcm     cm_src   vcm 100
Iref    0 iref pwl(0 0 {tramp} 5u)
Riref   iref 0 20meg

* ==============================================================================
* Input, clock, mode and reset
* ==============================================================================

Vinp    inp_src 0 pwl(0 0 {tramp} {0.6 + 0.3*xin})
Rinp    inp_src vinp 1k
Vinn    inn_src 0 pwl(0 0 {tramp} {0.6 - 0.3*xin})
Rinn    inn_src vinn 1k

* Each CLK edge is two half-swing ramps in series, so that no timestep
* crosses a whole gate transition in one trial. The clock starts once the
* supply is up.
Vclk    clk_src clk_mid pulse(0 {vdd/2} {tstart} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
Vclk2   clk_mid 0 pulse(0 {vdd/2} {tstart + 0.5n} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
Rclk    clk_src clk 50
.include $ROOT/benches/step_grid.inc
Xgrid   0 bench_step_grid t0={tstart} half={tclk/2}
Xramp   0 bench_ramp_grid tend={tramp}
Vmode   mode_src 0 pwl(0 0 {tramp} {mode_level})
Rmode   mode_src mode_h 1k
Vrst    rst_src 0 pwl(0 0 {tramp} {vdd} {trelease} {vdd} {trelease + 0.5n} {vdd/2} {trelease + 1n} 0)
Rrst    rst_src rst 1k

* ==============================================================================
* Modulator and cancellation logic
* ==============================================================================

Xmod    vinp vinn vrefp vrefn vcm iref clk mode_h rst y1 y2 vdd 0 fc_modulator

* logic inputs, estimated pin and wire load
Cy1     y1 0 10f
Cy2     y2 0 10f

.include $ROOT/benches/mod_logic.inc

* ==============================================================================
* Analysis
* ==============================================================================

.control
save clk rst y1 y2 code0 code1 code2 vdd vinp vinn vrefp vrefn vcm iref
+    xmod.v1p xmod.v1n xmod.v2p xmod.v2n
+    vdd#branch vrefp#branch vrefn#branch vcm#branch
* XSPICE cuts trtol to 1 once an A device is present, which tripled the
* timepoints at every clock edge. Put it back to the analog default.
set xtrtol=7
* The output step, and so the largest timestep, is tclk/16 in mode H and
* tclk/64 (122 ns) in mode L, so that mode L never steps across a whole
* OTA settling time between its clock edges.
let step = tclk/16
if step > 125n
  let step = tclk/64
end
tran $&step $&tstop
let tend = time[length(time) - 1]
if tend < 0.999*tstop
  echo "mod_bench: transient stopped at $&tend s"
  quit 1
end

* power over the 256 measured clocks, from the supply and the bench's references
let tfrom = trelease + 0.75*tclk
let tto   = tfrom + 256*tclk
let pdd   = -v(vdd)*i(vdd)
let pref  = -v(vrefp)*i(vrefp) - v(vrefn)*i(vrefn) - v(vcm)*i(vcm) + 5u*v(iref)
meas tran p_supply avg pdd from=$&tfrom to=$&tto
meas tran p_bench avg pref from=$&tfrom to=$&tto
meas tran vdd_pin avg v(vdd) from=$&tfrom to=$&tto
let input = v(vinp) - v(vinn)
let reference = v(vrefp) - v(vrefn)
meas tran vin_diff avg input from=$&tfrom to=$&tto
meas tran vref_diff avg reference from=$&tfrom to=$&tto
let power_uw = 1e6*(p_supply + p_bench)
let supply_uw = 1e6*p_supply
let bench_uw = 1e6*p_bench
echo "power_uw = $&power_uw"
echo "supply_uw = $&supply_uw"
echo "bench_uw = $&bench_uw"

* VREFP current through the reset clocks, a short to VREFN if a stage-1
* latch is left half set
let treset = tstart + 2*tclk
meas tran i_reset avg vrefp#branch from=$&treset to=$&trelease
let reset_ref_ua = 1e6*abs(i_reset)
echo "reset_ref_ua = $&reset_ref_ua"
echo "vdd_pin = $&vdd_pin" > mod_info.txt
echo "vin_diff = $&vin_diff" >> mod_info.txt
echo "vref_diff = $&vref_diff" >> mod_info.txt

* per-clock record for the post script
let v1 = v(xmod.v1p) - v(xmod.v1n)
let v2 = v(xmod.v2p) - v(xmod.v2n)
let clock = v(clk)
let reset = v(rst)
let dec1 = v(y1)
let dec2 = v(y2)
let bit0 = v(code0)
let bit1 = v(code1)
let bit2 = v(code2)
* Sixteen digits, so that two timepoints a few femtoseconds apart at a
* breakpoint of the step grid keep distinct times in the record.
set numdgt=16
set wr_singlescale
set wr_vecnames
wrdata mod_samples.txt clock reset v1 v2 dec1 dec2 bit0 bit1 bit2
.endc
