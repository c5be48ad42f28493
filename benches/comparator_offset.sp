comparator input offset
* ------------------------------------------------------------------------------
* comparator_offset.sp    fc_comparator offset by a slow input ramp
* ------------------------------------------------------------------------------

* The differential input ramps by 1 mV per strobe from -45 mV, and the offset
* is the input at the first strobe that sets Q.

.param tper  = 50n
.param vcm   = 0.6
.param vstep = 1m
.param vlow  = -45m
.param nstep = 90
.param tend  = 'nstep*tper'
.param thr   = 'vdd/2'

* ==============================================================================
* Supplies, strobe and inputs
* ==============================================================================

VSUP VDDS 0   {vdd}
RSUP VDDS VDD 50

* strobe through the output resistance of a clock driver
VSTB STBS 0 pulse(0 {vdd} {tper/2} 1n 1n {tper/2-1n} {tper})
RSTB STBS STROBE 200

VIP INPS 0 pwl(0 {vcm + vlow/2} {tper/2} {vcm + vlow/2} {tend + tper/2} {vcm + (vlow + nstep*vstep)/2})
VIN INNS 0 pwl(0 {vcm - vlow/2} {tper/2} {vcm - vlow/2} {tend + tper/2} {vcm - (vlow + nstep*vstep)/2})
RIP INPS INP 1k
RIN INNS INN 1k

* ==============================================================================
* Device under test
* ==============================================================================

XDUT INP INN STROBE 0 Q QB VDD 0 fc_comparator

* decision loads: the DAC drivers of stage 1 and of the stage-2 Y1 branch
XDA Q 0 SPA SPBA SNA SNBA VDD 0 fc_dacdrive
XDB Q 0 SPB SPBB SNB SNBB VDD 0 fc_dacdrive
* estimated wire loads
CQ  Q  0 20f
CQB QB 0 20f

* ==============================================================================
* Analysis
* ==============================================================================

* A current tolerance of 10 pA stops a 'timestep too small' at VDD that
* some mismatch samples met with the default of 1 pA.
.option abstol=1e-11

* The operating point goes to source stepping at once, which took a sixth
* of the CPU time off sample 1 and moved its offset by 0.1 uV.
.option gminsteps=0
.tran 0.1n {tend + tper} 0 1n
.save v(Q) v(INPS) v(INNS)

.meas tran q_start find v(Q) at={tper}
* The ramp moves 0.02 mV per ns, so reading it at the Q edge instead of
* the strobe edge is well inside the 1 mV resolution.
.meas tran vin_set find par('v(INPS)-v(INNS)') when v(Q)={thr} rise=1 td={tper}
.meas tran offset_mv param='1e3*vin_set'
.meas tran offset_abs_mv param='abs(offset_mv)'
.meas tran start_ok param='q_start < 0.1*vdd ? 1 : 0'

.end
