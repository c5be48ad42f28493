* ------------------------------------------------------------------------------
* mod_logic.inc    fc_cancel in the loop through d_cosim
* ------------------------------------------------------------------------------

* rst_n is the bench's own complement of RST, with the same edge
Vrstn   rstn_src 0 pwl(0 0 {trelease} 0 {trelease + 0.5n} {vdd/2} {trelease + 1n} {vdd})
Rrstn   rstn_src rstn 1k

Alogin  [clk y1 y2 rstn] [clk_d y1_d y2_d rstn_d] to_logic
Alogic  [rstn_d y2_d y1_d clk_d] [code2_d code1_d code0_d] cancel
Alogout [code0_d code1_d code2_d] [code0 code1 code2] to_analog

.model to_logic  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model cancel    d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/fc_cancel.vvp"]
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
