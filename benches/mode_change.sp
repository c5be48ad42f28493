firstcascade whole modulator through a mode change, DC +0.3 FS
* ------------------------------------------------------------------------------
* mode_change.sp    mode H, mode L and mode H again on transistors
* ------------------------------------------------------------------------------

.include $ROOT/ip/fc_integrator1.spice
.include $ROOT/ip/fc_integrator2.spice
.include $ROOT/ip/fc_modulator.spice

* Each leg holds RST for 64 clocks and then converts 64 codes. RST rises
* and MODE_H moves at the end of a leg, while CLK is low, and the next
* leg's clock starts 1 us later. The run takes reltol=1e-3 and a grid of
* breakpoints after each CLK edge, as the whole-modulator benches do.

.options reltol=1e-3

.param xin     = 0.3
.param tclk_h  = {1/2.048meg}
.param tclk_l  = {1/128k}
.param nreset  = 64
.param ncodes  = 64
.param npulse  = {nreset + ncodes + 1}
.param tramp   = 5u
.param tgap    = 1u
.param ta      = {tramp + 1u}
.param tb0     = {ta + npulse*tclk_h}
.param tb      = {tb0 + tgap}
.param tc0     = {tb + npulse*tclk_l}
.param tc      = {tc0 + tgap}
.param tstop   = {tc + npulse*tclk_h}
.param rel_a   = {ta + (nreset + 0.25)*tclk_h}
.param rel_b   = {tb + (nreset + 0.25)*tclk_l}
.param rel_c   = {tc + (nreset + 0.25)*tclk_h}
.csparam tclk_h = {tclk_h}
.csparam tclk_l = {tclk_l}
.csparam nreset = {nreset}
.csparam ncodes = {ncodes}
.csparam ta     = {ta}
.csparam tb     = {tb}
.csparam tc     = {tc}
.csparam tstop  = {tstop}
.csparam vhigh  = {vdd}

* ==============================================================================
* Supply, references and bias current
* ==============================================================================

* ramped from zero with RST high, as in the whole-modulator benches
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

* One pulse train a leg. Each CLK edge is two half-swing ramps in series, so
* that no timestep crosses a whole gate transition in one trial.
Vclka1  clk_src  clk_a2 pulse(0 {vdd/2} {ta} 0.5n 0.5n {tclk_h/2 - 0.5n} {tclk_h} {npulse})
Vclka2  clk_a2   clk_b1 pulse(0 {vdd/2} {ta + 0.5n} 0.5n 0.5n {tclk_h/2 - 0.5n} {tclk_h} {npulse})
Vclkb1  clk_b1   clk_b2 pulse(0 {vdd/2} {tb} 0.5n 0.5n {tclk_l/2 - 0.5n} {tclk_l} {npulse})
Vclkb2  clk_b2   clk_c1 pulse(0 {vdd/2} {tb + 0.5n} 0.5n 0.5n {tclk_l/2 - 0.5n} {tclk_l} {npulse})
Vclkc1  clk_c1   clk_c2 pulse(0 {vdd/2} {tc} 0.5n 0.5n {tclk_h/2 - 0.5n} {tclk_h} {npulse})
Vclkc2  clk_c2   0      pulse(0 {vdd/2} {tc + 0.5n} 0.5n 0.5n {tclk_h/2 - 0.5n} {tclk_h} {npulse})
Rclk    clk_src  clk 50

.include $ROOT/benches/step_grid.inc
Xgrida  0 bench_step_grid t0={ta} half={tclk_h/2} count={2*npulse}
Xgridb  0 bench_step_grid t0={tb} half={tclk_l/2} count={2*npulse}
Xgridc  0 bench_step_grid t0={tc} half={tclk_h/2} count={2*npulse}

Vmode   mode_src 0 pwl(0 0 {tramp} {vdd} {tb0} {vdd} {tb0 + 1n} 0 {tc0} 0 {tc0 + 1n} {vdd})
Rmode   mode_src mode_h 1k

Vrst    rst_src 0 pwl(0 0 {tramp} {vdd}
+       {rel_a} {vdd} {rel_a + 0.5n} {vdd/2} {rel_a + 1n} 0
+       {tb0} 0 {tb0 + 0.5n} {vdd/2} {tb0 + 1n} {vdd}
+       {rel_b} {vdd} {rel_b + 0.5n} {vdd/2} {rel_b + 1n} 0
+       {tc0} 0 {tc0 + 0.5n} {vdd/2} {tc0 + 1n} {vdd}
+       {rel_c} {vdd} {rel_c + 0.5n} {vdd/2} {rel_c + 1n} 0)
Rrst    rst_src rst 1k

* ==============================================================================
* Modulator and cancellation logic
* ==============================================================================

Xmod    vinp vinn vrefp vrefn vcm iref clk mode_h rst y1 y2 vdd 0 fc_modulator

* logic inputs, estimated pin and wire load
Cy1     y1 0 10f
Cy2     y2 0 10f

* rst_n is the bench's own complement of RST, with the same edges
Vrstn   rstn_src 0 pwl(0 0
+       {rel_a} 0 {rel_a + 0.5n} {vdd/2} {rel_a + 1n} {vdd}
+       {tb0} {vdd} {tb0 + 0.5n} {vdd/2} {tb0 + 1n} 0
+       {rel_b} 0 {rel_b + 0.5n} {vdd/2} {rel_b + 1n} {vdd}
+       {tc0} {vdd} {tc0 + 0.5n} {vdd/2} {tc0 + 1n} 0
+       {rel_c} 0 {rel_c + 0.5n} {vdd/2} {rel_c + 1n} {vdd})
Rrstn   rstn_src rstn 1k

Alogin  [clk y1 y2 rstn] [clk_d y1_d y2_d rstn_d] to_logic
Alogic  [rstn_d y2_d y1_d clk_d] [code2_d code1_d code0_d] cancel
Alogout [code0_d code1_d code2_d] [code0 code1 code2] to_analog

.model to_logic  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model cancel    d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/fc_cancel.vvp"]
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* ==============================================================================
* Analysis
* ==============================================================================

.control
save clk rst mode_h code0 code1 code2 vdd vinp vinn vrefp vrefn vcm
+    xmod.v1p xmod.v1n xmod.v2p xmod.v2n
* XSPICE cuts trtol to 1 once an A device is present, as in mod_bench.
set xtrtol=7
let step = tclk_h/16
tran $&step $&tstop
let tend = time[length(time) - 1]
if tend < 0.999*tstop
  echo "mode_change: transient stopped at $&tend s"
  quit 1
end

let input = v(vinp) - v(vinn)
let reference = v(vrefp) - v(vrefn)
meas tran vin_diff avg input from=$&ta to=$&tstop
meas tran vref_diff avg reference from=$&ta to=$&tstop
meas tran vdd_pin avg v(vdd) from=$&ta to=$&tstop
let x = vin_diff/vref_diff
let half = vhigh/2
let code = (v(code0) + 2*v(code1) - 4*v(code2))/vhigh
let cm1 = (v(xmod.v1p) + v(xmod.v1n))/2 - v(vcm)
let cm2 = (v(xmod.v2p) + v(xmod.v2n))/2 - v(vcm)
echo "input_fs = $&x"

* legs: start, clock period and name
let starts = vector(3)
let periods = vector(3)
let starts[0] = ta
let starts[1] = tb
let starts[2] = tc
let periods[0] = tclk_h
let periods[1] = tclk_l
let periods[2] = tclk_h
let leg = 0
while leg < 3
  let t0 = starts[leg]
  let period = periods[leg]

  * common mode late in P1 of the last reset clock
  let tread = t0 + (nreset - 0.5)*period - 10n
  meas tran cm1_end find cm1 at=$&tread
  meas tran cm2_end find cm2 at=$&tread
  let cm1_mv = 1e3*cm1_end
  let cm2_mv = 1e3*cm2_end

  * mode and clock period over the converting clocks
  let t_first = t0 + (nreset + 1)*period
  let t_last = t0 + (nreset + ncodes)*period
  meas tran mode_level avg v(mode_h) from=$&t_first to=$&t_last
  meas tran t_edge1 when v(clk)=$&half rise=1 td=$&t_first
  meas tran t_edge2 when v(clk)=$&half rise=2 td=$&t_first
  let period_us = 1e6*(t_edge2 - t_edge1)

  * codes after the rising edges that follow the release, triangle weighted
  let total = 0
  let plain = 0
  let index = 0
  while index < ncodes
    let tcode = t0 + (nreset + 1 + index + 0.5)*period
    meas tran code_now find code at=$&tcode
    let level = (code_now + 3)/2
    if abs(level - floor(level + 0.5)) > 0.05
      echo "mode_change: code $&code_now in leg $&leg is not -3, -1, +1 or +3"
      quit 1
    end
    let weight = index + 1
    if ncodes - index < weight
      let weight = ncodes - index
    end
    let total = total + weight*code_now
    let plain = plain + code_now
    let index = index + 1
  end
  let weighted = total/(ncodes*(ncodes + 2)/4)
  let plain = plain/ncodes
  let error_pct = 100*(weighted - x)
  echo "mode_h_v_leg$&leg = $&mode_level"
  echo "clock_us_leg$&leg = $&period_us"
  echo "cm1_mv_leg$&leg = $&cm1_mv"
  echo "cm2_mv_leg$&leg = $&cm2_mv"
  echo "mean_weighted_fs_leg$&leg = $&weighted"
  echo "mean_plain_fs_leg$&leg = $&plain"
  echo "error_pct_leg$&leg = $&error_pct"
  let leg = leg + 1
end
rusage all
.endc

.end
