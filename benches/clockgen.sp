clock generator phase gaps and widths
* ------------------------------------------------------------------------------
* clockgen.sp    phase gaps of fc_clockgen at 2.048 MHz
* ------------------------------------------------------------------------------

.param tper = 488.28n
.param tclk = 20n
.param t1   = 'tclk + tper'
.param t2   = 'tclk + 1.5*tper'
.param thr  = 'vdd/2'

* ==============================================================================
* Supplies and clock
* ==============================================================================

VSUP VDDS 0   {vdd}
RSUP VDDS VDD 50
VCM  VCMS 0   0.6
RCM  VCMS VCM 100

* Each CLK edge is two half-swing ramps in series, so that no timestep
* crosses a whole gate transition in one trial.
VCLK CLKS CLKM pulse(0 {vdd/2} {tclk} 0.5n 0.5n {tper/2 - 0.5n} {tper})
VCLK2 CLKM 0 pulse(0 {vdd/2} {tclk + 0.5n} 0.5n 0.5n {tper/2 - 0.5n} {tper})
RCLK CLKS CLK 1k

XDUT CLK 0 P1 P1B P1D P1DB P2 P2B P2D P2DB STROBE VDD 0 fc_clockgen

* ==============================================================================
* Phase line loads
* ==============================================================================

* Switch gates, about 0.25 pF per line on a swing from rail to rail, with
* source and drain at VCM as in the mid-rail switches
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

* both comparators on the strobe
XC1 VCM VCM STROBE 0 Q1 QB1 VDD 0 fc_comparator
XC2 VCM VCM STROBE 0 Q2 QB2 VDD 0 fc_comparator

* ==============================================================================
* Analysis
* ==============================================================================

.tran 0.05n {tclk + 2.25*tper} 0 0.5n
.save v(P1) v(P1B) v(P1D) v(P1DB) v(P2) v(P2B) v(P2D) v(P2DB) v(STROBE)

* phase 2 off and phase 1 on, after the rising CLK edge at t1
.meas tran off2a  when v(P2)={thr}   fall=1 td={t1}
.meas tran off2b  when v(P2B)={thr}  rise=1 td={t1}
.meas tran off2c  when v(P2D)={thr}  fall=1 td={t1}
.meas tran off2d  when v(P2DB)={thr} rise=1 td={t1}
.meas tran on1a   when v(P1)={thr}   rise=1 td={t1}
.meas tran on1b   when v(P1B)={thr}  fall=1 td={t1}
.meas tran on1c   when v(P1D)={thr}  rise=1 td={t1}
.meas tran on1d   when v(P1DB)={thr} fall=1 td={t1}

* phase 1 off and phase 2 on, after the falling CLK edge at t2
.meas tran off1a  when v(P1)={thr}   fall=1 td={t2}
.meas tran off1b  when v(P1B)={thr}  rise=1 td={t2}
.meas tran off1c  when v(P1D)={thr}  fall=1 td={t2}
.meas tran off1d  when v(P1DB)={thr} rise=1 td={t2}
.meas tran on2a   when v(P2)={thr}   rise=1 td={t2}
.meas tran on2b   when v(P2B)={thr}  fall=1 td={t2}
.meas tran on2c   when v(P2D)={thr}  rise=1 td={t2}
.meas tran on2d   when v(P2DB)={thr} fall=1 td={t2}
.meas tran strobe_up when v(STROBE)={thr} rise=1 td={t2}

* phase 2 off again, end of its high time
.meas tran end2a  when v(P2)={thr}   fall=1 td={t2 + tper/4}
.meas tran end2c  when v(P2D)={thr}  fall=1 td={t2 + tper/4}

* non-overlap: last line of one phase off to first line of the other on
.meas tran gap12_ns param='1e9*(min(min(on2a, on2b), min(on2c, on2d)) - max(max(off1a, off1b), max(off1c, off1d)))'
.meas tran gap21_ns param='1e9*(min(min(on1a, on1b), min(on1c, on1d)) - max(max(off2a, off2b), max(off2c, off2d)))'

* early-to-late delay on the opening edges
.meas tran late_ns param='1e9*min(min(off1c - off1a, off1d - off1b), min(off2c - off2a, off2d - off2b))'
.meas tran gap_min_ns param='min(min(gap12_ns, gap21_ns), late_ns)'

* integration time and comparator window
.meas tran p2_width_ns      param='1e9*(end2a - on2a)'
.meas tran p2d_width_ns     param='1e9*(end2c - on2c)'
.meas tran strobe_lag_ns    param='1e9*(strobe_up - off1a)'
.meas tran decide_window_ns param='1e9*(on2c - strobe_up)'

.end
