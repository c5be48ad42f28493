firstcascade OTA headroom over the output swing
* ------------------------------------------------------------------------------
* ota_headroom.sp    OTA operating points at VCM and +-0.15 V a side
* ------------------------------------------------------------------------------

* tools/ota_headroom.py runs this deck with the probes of every MOS device of
* both OTAs appended, so the device names of an extraction need not be known
* here.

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
* OTAs held at three output levels
* ==============================================================================

* Each copy closes its DC loop through an inductor with an offset that puts
* its outputs at VCM -0.15 V (low), VCM (mid) or VCM +0.15 V (high) on OUTP
* while its inputs stay at VCM, as in the AC benches' open-loop copies.

XA1L inp1l inn1l oup1l oun1l cmf1l vbn vbp vbpc vbnc vdd 0 fc_ota1
VOP1L oup1l fn1l -0.15
VON1L fp1l  oun1l -0.15
LFN1L fn1l  inn1l 1e12
LFP1L fp1l  inp1l 1e12
EC1L1 c1l1  vbn   oup1l vcm 0.5
EC1L2 c1l2  c1l1  oun1l vcm 0.5
LC1L  c1l2  cmf1l 1e12

XA1M inp1m inn1m oup1m oun1m cmf1m vbn vbp vbpc vbnc vdd 0 fc_ota1
VOP1M oup1m fn1m 0
VON1M fp1m  oun1m 0
LFN1M fn1m  inn1m 1e12
LFP1M fp1m  inp1m 1e12
EC1M1 c1m1  vbn   oup1m vcm 0.5
EC1M2 c1m2  c1m1  oun1m vcm 0.5
LC1M  c1m2  cmf1m 1e12

XA1H inp1h inn1h oup1h oun1h cmf1h vbn vbp vbpc vbnc vdd 0 fc_ota1
VOP1H oup1h fn1h 0.15
VON1H fp1h  oun1h 0.15
LFN1H fn1h  inn1h 1e12
LFP1H fp1h  inp1h 1e12
EC1H1 c1h1  vbn   oup1h vcm 0.5
EC1H2 c1h2  c1h1  oun1h vcm 0.5
LC1H  c1h2  cmf1h 1e12

XA2L inp2l inn2l oup2l oun2l cmf2l vbn vbp vbpc vbnc vdd 0 fc_ota2
VOP2L oup2l fn2l -0.15
VON2L fp2l  oun2l -0.15
LFN2L fn2l  inn2l 1e12
LFP2L fp2l  inp2l 1e12
EC2L1 c2l1  vbn   oup2l vcm 0.5
EC2L2 c2l2  c2l1  oun2l vcm 0.5
LC2L  c2l2  cmf2l 1e12

XA2M inp2m inn2m oup2m oun2m cmf2m vbn vbp vbpc vbnc vdd 0 fc_ota2
VOP2M oup2m fn2m 0
VON2M fp2m  oun2m 0
LFN2M fn2m  inn2m 1e12
LFP2M fp2m  inp2m 1e12
EC2M1 c2m1  vbn   oup2m vcm 0.5
EC2M2 c2m2  c2m1  oun2m vcm 0.5
LC2M  c2m2  cmf2m 1e12

XA2H inp2h inn2h oup2h oun2h cmf2h vbn vbp vbpc vbnc vdd 0 fc_ota2
VOP2H oup2h fn2h 0.15
VON2H fp2h  oun2h 0.15
LFN2H fn2h  inn2h 1e12
LFP2H fp2h  inp2h 1e12
EC2H1 c2h1  vbn   oup2h vcm 0.5
EC2H2 c2h2  c2h1  oun2h vcm 0.5
LC2H  c2h2  cmf2h 1e12


.end
