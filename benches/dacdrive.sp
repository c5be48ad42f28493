reference switch drive edges
* ------------------------------------------------------------------------------
* dacdrive.sp    fc_dacdrive delay and edges on its switch load
* ------------------------------------------------------------------------------

.param tper = 100n
.param thr  = 'vdd/2'

* ==============================================================================
* Supplies, clock and decision
* ==============================================================================

VSUP VDDS 0   {vdd}
RSUP VDDS VDD 50
VCM  VCMS 0   0.6
RCM  VCMS VCM 100

* Each CLK edge is two half-swing ramps in series, so that no timestep
* crosses a whole gate transition in one trial.
VCLK CLKS CLKM pulse(0 {vdd/2} 10n 0.5n 0.5n {tper/2 - 0.5n} {tper})
VCLK2 CLKM 0 pulse(0 {vdd/2} {10n + 0.5n} 0.5n 0.5n {tper/2 - 0.5n} {tper})
RCLK CLKS CLK 1k

* decision changes in phase 1: high for the second period, low for the third
VY YS 0 pwl(0 0 120n 0 121n {vdd} 220n {vdd} 221n 0)
RY YS Y 1k

XCG CLK 0 P1 P1B P1D P1DB P2 P2B P2D P2DB STROBE VDD 0 fc_clockgen

* ==============================================================================
* Loads
* ==============================================================================

* switch gates, about 0.3 pF per phase line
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

* reference switch gates, two per line and about 0.1 pF with wire
.subckt rline G S B
XM1 S G S B sg13_lv_nmos w=20u l=0.5u ng=4
* estimated wire load
C1  G 0 30f
.ends rline

.subckt rlinep G S B
XM1 S G S B sg13_lv_pmos w=20u l=0.5u ng=4
* estimated wire load
C1  G 0 30f
.ends rlinep

* ==============================================================================
* Device under test
* ==============================================================================

XDUT Y P2D SP SPB SN SNB VDD 0 fc_dacdrive
XL9  SP  VCM 0   rline
XL10 SPB VCM VDD rlinep
XL11 SN  VCM 0   rline
XL12 SNB VCM VDD rlinep

* ==============================================================================
* Analysis
* ==============================================================================

.tran 0.05n 300n 0 0.5n
.save v(P2D) v(SP) v(SPB) v(SN) v(SNB)

* Y high: SP follows P2D
.meas tran tp2d_a when v(P2D)={thr} rise=1 td=150n
.meas tran tsp    when v(SP)={thr}  rise=1 td=150n
.meas tran tspb   when v(SPB)={thr} fall=1 td=150n
.meas tran sp_10  when v(SP)='0.1*vdd' rise=1 td=150n
.meas tran sp_90  when v(SP)='0.9*vdd' rise=1 td=150n

* Y low: SN follows P2D
.meas tran tp2d_b when v(P2D)={thr} rise=1 td=250n
.meas tran tsn    when v(SN)={thr}  rise=1 td=250n
.meas tran tsnb   when v(SNB)={thr} fall=1 td=250n
.meas tran sn_10  when v(SN)='0.1*vdd' rise=1 td=250n
.meas tran sn_90  when v(SN)='0.9*vdd' rise=1 td=250n

* the unselected line must stay off
.meas tran sn_peak max v(SN) from=150n to=200n
.meas tran sp_peak max v(SP) from=250n to=300n

.meas tran delay_ns param='1e9*max(max(tsp - tp2d_a, tspb - tp2d_a), max(tsn - tp2d_b, tsnb - tp2d_b))'
.meas tran rise_ns  param='1e9*max(sp_90 - sp_10, sn_90 - sn_10)'
.meas tran off_peak_mv param='1e3*max(sn_peak, sp_peak)'

.end
