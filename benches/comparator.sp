comparator decision time for 1 mV
* ------------------------------------------------------------------------------
* comparator.sp    fc_comparator decision, kickback and idle current
* ------------------------------------------------------------------------------

.param tper = 100n
.param thr  = 'vdd/2'
.param vcm  = 0.6

* ==============================================================================
* Supplies, clock and inputs
* ==============================================================================

VSUP  VDDS  0    {vdd}
RSUP  VDDS  VDD  50
RSUPC VDDS  VDDC 50
VCM   VCMS  0    {vcm}
RCM   VCMS  VCM  100

* Each CLK edge is two half-swing ramps in series, so that no timestep
* crosses a whole gate transition in one trial.
VCLK CLKS CLKM pulse(0 {vdd/2} 10n 0.5n 0.5n {tper/2 - 0.5n} {tper})
VCLK2 CLKM 0 pulse(0 {vdd/2} {10n + 0.5n} 0.5n 0.5n {tper/2 - 0.5n} {tper})
RCLK CLKS CLK 1k

* differential input: -1 mV, +1 mV, -1 mV, +0.4 V, -0.4 V on successive strobes
VIP INPS 0 pwl(0 {vcm-0.0005} 100n {vcm-0.0005} 105n {vcm+0.0005} 200n {vcm+0.0005}
+ 205n {vcm-0.0005} 300n {vcm-0.0005} 305n {vcm+0.2} 400n {vcm+0.2} 405n {vcm-0.2})
VIN INNS 0 pwl(0 {vcm+0.0005} 100n {vcm+0.0005} 105n {vcm-0.0005} 200n {vcm-0.0005}
+ 205n {vcm+0.0005} 300n {vcm+0.0005} 305n {vcm-0.2} 400n {vcm-0.2} 405n {vcm+0.2})
RIP INPS INP 1k
RIN INNS INN 1k

* ==============================================================================
* Strobe source and loads
* ==============================================================================

XCG CLK 0 P1 P1B P1D P1DB P2 P2B P2D P2DB STROBE VDD 0 fc_clockgen

* the second comparator on the same strobe, 10 mV apart so it never sits metastable
VREF2 REF2S 0   {vcm-0.01}
RREF2 REF2S REF2 1k
XCMP2 VCM REF2 STROBE 0 Q2 QB2 VDD 0 fc_comparator

* switch gates on every phase line, about 0.3 pF each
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

* ==============================================================================
* Device under test
* ==============================================================================

XDUT INP INN STROBE 0 Q QB VDDC 0 fc_comparator

* stage 1 decision feeds the stage-1 DAC and the stage-2 Y1 branch
XDA Q P2D SPA SPBA SNA SNBA VDD 0 fc_dacdrive
XDB Q P2D SPB SPBB SNB SNBB VDD 0 fc_dacdrive
* estimated wire loads
CQ  Q  0 20f
CQB QB 0 20f

* ==============================================================================
* Analysis
* ==============================================================================

* A current tolerance of 10 pA stops a 'timestep too small' at VDD that
* the fast corners met after the full-range input steps.
.option abstol=1e-11
.tran 0.05n 540n 0 0.5n
.save v(STROBE) v(Q) v(INP) v(INN) @RSUPC[i]

* 1 mV decisions, rising then falling
.meas tran ts2 when v(STROBE)={thr} rise=1 td=150n
.meas tran tq2 when v(Q)={thr}      rise=1 td=150n
.meas tran ts3 when v(STROBE)={thr} rise=1 td=250n
.meas tran tq3 when v(Q)={thr}      fall=1 td=250n
.meas tran t_rise_ns   param='1e9*(tq2 - ts2)'
.meas tran t_fall_ns   param='1e9*(tq3 - ts3)'
.meas tran t_decide_ns param='max(t_rise_ns, t_fall_ns)'

* full-range inputs
.meas tran q_high find v(Q) at=395n
.meas tran q_low  find v(Q) at=495n
.meas tran large_ok param='(q_high > 0.9*vdd) && (q_low < 0.1*vdd) ? 1 : 0'

* differential kickback on 1 kohm sources while deciding +1 mV, and the
* common-mode dip that the integrator output must absorb
.meas tran kick_hi max par('v(INP)-v(INN)') from=150n to=200n
.meas tran kick_lo min par('v(INP)-v(INN)') from=150n to=200n
.meas tran cm_lo   min par('(v(INP)+v(INN))/2') from=150n to=200n
.meas tran kick_mv    param='1e3*max(kick_hi - 0.001, 0.001 - kick_lo)'
.meas tran kick_cm_mv param='1e3*(vcm - cm_lo)'

* idle current, decided and in reset
.meas tran i_decided avg @RSUPC[i] from=190n to=198n
.meas tran i_reset   avg @RSUPC[i] from=130n to=140n
.meas tran idle_na param='1e9*max(abs(i_decided), abs(i_reset))'

.end
