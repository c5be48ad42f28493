firstcascade OTA1 and OTA2 gain across the output range for the model
* ------------------------------------------------------------------------------
* ota_gain.sp    open-loop gain against output voltage, both OTAs
* ------------------------------------------------------------------------------

* Each OTA closes its DC loop through a source that sets its differential
* output, as the gain rows of ota1_ac and ota2_ac do at three levels. A DC
* sweep of that source takes the output across its whole range, and the
* incremental gain is the change of output over the change of input.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param modeh = 1

* ==============================================================================
* Supplies, references and bias
* ==============================================================================

VDDS  vdds  0     {vdd}
RVDD  vdds  vdd   50
VCMS  vcms  0     0.6
RVCM  vcms  vcm   100
VMODE vmode 0     {vdd*modeh}
RMODE vmode modeh 1k

IREF  vdd   iref  5u
RIREF vdd   iref  10meg

XBIAS iref modeh vbn vbp vbpc vbnc vdd 0 fc_bias

* ==============================================================================
* OTA1
* ==============================================================================

VT1  tgt1 0   0
RT1  tgt1 0   1meg
XOT1 in1p in1n ou1p ou1n cm1 vbn vbp vbpc vbnc vdd 0 fc_ota1
EF1P ou1p fb1n tgt1 0 0.5
EF1N fb1p ou1n tgt1 0 0.5
RF1N fb1n in1n 1
RF1P fb1p in1p 1
EC11 cc1  vbn   ou1p vcm 0.5
EC12 cd1  cc1   ou1n vcm 0.5
RC1  cd1  cm1 1

* ==============================================================================
* OTA2
* ==============================================================================

VT2  tgt2 0   0
RT2  tgt2 0   1meg
XOT2 in2p in2n ou2p ou2n cm2 vbn vbp vbpc vbnc vdd 0 fc_ota2
EF2P ou2p fb2n tgt2 0 0.5
EF2N fb2p ou2n tgt2 0 0.5
RF2N fb2n in2n 1
RF2P fb2p in2p 1
EC21 cc2  vbn   ou2p vcm 0.5
EC22 cd2  cc2   ou2n vcm 0.5
RC2  cd2  cm2 1

.nodeset v(ou1p)=0.6 v(ou1n)=0.6 v(in1p)=0.6 v(in1n)=0.6 v(cm1)=0.45
.nodeset v(ou2p)=0.6 v(ou2n)=0.6 v(in2p)=0.6 v(in2n)=0.6 v(cm2)=0.45

.control

* The input moves by a microvolt or less a step near mid-scale, so the
* sweeps run at tighter tolerances. At reltol=1e-6 the first operating point
* at ss_cold in mode L needed a transient start and cost 9 CPU s, and the
* gains at 1e-5 agree with it within 1 %. Each sweep starts at mid-scale and
* runs outwards, because a sweep that started deep in saturation jumped
* between operating points there.
option reltol=1e-5 vntol=1e-8
set numdgt=16
set wr_singlescale
set wr_vecnames

dc vt1 0 -1.2 -0.01
let vod = v(ou1p) - v(ou1n)
let vid = v(in1p) - v(in1n)
wrdata ota1_sweep_low.txt vod vid
dc vt1 0 1.2 0.01
let vod = v(ou1p) - v(ou1n)
let vid = v(in1p) - v(in1n)
wrdata ota1_sweep_high.txt vod vid

dc vt2 0 -1.2 -0.01
let vod = v(ou2p) - v(ou2n)
let vid = v(in2p) - v(in2n)
wrdata ota2_sweep_low.txt vod vid
dc vt2 0 1.2 0.01
let vod = v(ou2p) - v(ou2n)
let vid = v(in2p) - v(in2n)
wrdata ota2_sweep_high.txt vod vid
rusage all
.endc

.end
