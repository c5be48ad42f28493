OTA1 loop gain with the load of either phase, mode H
* ------------------------------------------------------------------------------
* ota1_ac.sp    OTA1 loop gain by Tian probe
* ------------------------------------------------------------------------------

* The differential and common-mode loops are both broken at the OTA outputs
* (xp, xn against outp, outn) by a Tian double injection, M. Tian et al.,
* "Striving for small-signal stability", IEEE Circuits and Devices Magazine,
* 2001. Four AC runs give the differential and common-mode loop gains.

.param modeh = 1
.param phase = 2
.param sampling = {phase == 1}

* ==============================================================================
* Supplies, references and bias
* ==============================================================================

VDDS  vdds  0     {vdd}
RVDD  vdds  vdd   50
VCMS  vcms  0     0.6
RVCM  vcms  vcm   100
VRPS  vrps  0     0.9
RVRP  vrps  vrefp 100
VRNS  vrns  0     0.3
RVRN  vrns  vrefn 100
VMODE vmode 0     {vdd*modeh}
RMODE vmode modeh 1k

* reference current source and its output resistance
IREF  vdd   iref  5u
RIREF vdd   iref  10meg

XBIAS iref modeh vbn vbp vbpc vbnc vdd 0 fc_bias

* ==============================================================================
* OTA1 in the integrating phase (2) or the sampling phase (1)
* ==============================================================================

XOTA sump sumn xp xn cmfb vbn vbp vbpc vbnc vdd 0 fc_ota1

* Tian probes
VPRP xp outp dc 0 ac 0
VPRN xn outn dc 0 ac 0
IPRP 0  xp   dc 0 ac 0
IPRN 0  xn   dc 0 ac 0

* Ci1 across the OTA, 24 pF
XCIP outp sumn cap_cmim w=126.43u l=126.43u
XCIN outn sump cap_cmim w=126.43u l=126.43u

* CMFB holding capacitors, 200 fF a side
XCMP outp cmfb cap_cmim w=11.5u l=11.5u
XCMN outn cmfb cap_cmim w=11.5u l=11.5u

* In P2 Cs1 hangs from the summing nodes with its bottom plates on the
* references. In P1 Cs1 leaves the summing nodes, stage 2 samples V1 on C2v
* and the CMFB refresh capacitors join the holding ones.
.if (sampling == 0)
XCSP sump vrefp cap_cmim w=63.22u l=63.22u                  $ Cs1, 6 pF
XCSN sumn vrefn cap_cmim w=63.22u l=63.22u
.else
XC2P outp vcm  cap_cmim w=16.3u l=16.3u                     $ C2v, 400 fF
XC2N outn vcm  cap_cmim w=16.3u l=16.3u
XCRP outp cmfb cap_cmim w=8.11u l=8.11u                     $ refresh, 100 fF
XCRN outn cmfb cap_cmim w=8.11u l=8.11u
.endif

* Loads of the network. The extracted integrator puts 330 to 410 fF on each
* summing node and each output. These lumps are lighter, which keeps beta
* and the crossover high, the pessimistic side for phase margin.
CJSP sump 0 40f
CJSN sumn 0 40f
CWOP outp 0 150f
CWON outn 0 150f

* DC operating point. The inductors are shorts at DC and open above a few
* hertz, so they set the bias without touching the loops measured from 1 kHz.
* The summing nodes take the output voltages as the reset switch would. The
* CMFB gate sits at VBN plus the output common-mode error, which is what the
* holding capacitors give once refreshed to VCM - VBN; the unity gain also
* keeps the operating point unique.
LDCP outp sumn 1e12
LDCN outn sump 1e12
ECM1 cm1  vbn  outp vcm 0.5
ECM2 cm2  cm1  outn vcm 0.5
LCM  cm2  cmfb 1e12

* ==============================================================================
* Open-loop copies for the DC gain at VCM and +-0.15 V a side
* ==============================================================================

* Each copy closes its DC loop through an inductor with an offset that puts
* its outputs at VCM +-a while its inputs stay at VCM. The AC input enters
* through large capacitors, so the gain at 1 Hz is the open-loop gain, and
* dc_gain_db is the lowest of the three.
VAC  acs  0   dc 0 ac 1
RAC  acs  acd 1k
EACP acp  0   acd 0  0.5
EACN acn  0   acd 0 -0.5

XOTL1 inp1 inn1 oup1 oun1 cmf1 vbn vbp vbpc vbnc vdd 0 fc_ota1
VOP1 oup1 fn1  -0.15
VON1 fp1  oun1 -0.15
LFN1 fn1  inn1 1e12
LFP1 fp1  inp1 1e12
CAP1 acp  inp1 1
CAN1 acn  inn1 1
EC11 c11  vbn  oup1 vcm 0.5
EC12 c12  c11  oun1 vcm 0.5
LC1  c12  cmf1 1e12
XCM11 oup1 cmf1 cap_cmim w=11.5u l=11.5u
XCM12 oun1 cmf1 cap_cmim w=11.5u l=11.5u

XOTL2 inp2 inn2 oup2 oun2 cmf2 vbn vbp vbpc vbnc vdd 0 fc_ota1
VOP2 oup2 fn2  0
VON2 fp2  oun2 0
LFN2 fn2  inn2 1e12
LFP2 fp2  inp2 1e12
CAP2 acp  inp2 1
CAN2 acn  inn2 1
EC21 c21  vbn  oup2 vcm 0.5
EC22 c22  c21  oun2 vcm 0.5
LC2  c22  cmf2 1e12
XCM21 oup2 cmf2 cap_cmim w=11.5u l=11.5u
XCM22 oun2 cmf2 cap_cmim w=11.5u l=11.5u

XOTL3 inp3 inn3 oup3 oun3 cmf3 vbn vbp vbpc vbnc vdd 0 fc_ota1
VOP3 oup3 fn3  0.15
VON3 fp3  oun3 0.15
LFN3 fn3  inn3 1e12
LFP3 fp3  inp3 1e12
CAP3 acp  inp3 1
CAN3 acn  inn3 1
EC31 c31  vbn  oup3 vcm 0.5
EC32 c32  c31  oun3 vcm 0.5
LC3  c32  cmf3 1e12
XCM31 oup3 cmf3 cap_cmim w=11.5u l=11.5u
XCM32 oun3 cmf3 cap_cmim w=11.5u l=11.5u

.nodeset v(outp)=0.6 v(outn)=0.6 v(sump)=0.6 v(sumn)=0.6 v(cmfb)=0.45
.nodeset v(oup1)=0.45 v(oun1)=0.75 v(inp1)=0.6 v(inn1)=0.6 v(cmf1)=0.45
.nodeset v(oup2)=0.6 v(oun2)=0.6 v(inp2)=0.6 v(inn2)=0.6 v(cmf2)=0.45
.nodeset v(oup3)=0.75 v(oun3)=0.45 v(inp3)=0.6 v(inn3)=0.6 v(cmf3)=0.45

.save v(xp) v(xn) i(vprp) i(vprn) v(oup1) v(oun1) v(oup2) v(oun2) v(oup3) v(oun3)

.control

* ==============================================================================
* Open-loop gain
* ==============================================================================

ac lin 1 1 1
let gain1 = db(v(oup1) - v(oun1))
let gain2 = db(v(oup2) - v(oun2))
let gain3 = db(v(oup3) - v(oun3))
let gainmin = min(min(gain1, gain2), gain3)
echo dc_gain_low_db = $&gain1
echo dc_gain_mid_db = $&gain2
echo dc_gain_high_db = $&gain3
echo dc_gain_db = $&gainmin

* ==============================================================================
* Tian probe runs
* ==============================================================================

* differential voltage, then differential current
alter vprp ac = 1
alter vprn ac = -1
ac dec 20 1k 2g
let vxd = (v(xp) - v(xn))/2
let ixd = (i(vprp) - i(vprn))/2
alter vprp ac = 0
alter vprn ac = 0
alter iprp ac = 1
alter iprn ac = -1
ac dec 20 1k 2g
let vxd = (v(xp) - v(xn))/2
let ixd = (i(vprp) - i(vprn))/2

* common-mode voltage, then common-mode current
alter iprp ac = 0
alter iprn ac = 0
alter vprp ac = 1
alter vprn ac = 1
ac dec 20 1k 2g
let vxc = (v(xp) + v(xn))/2
let ixc = (i(vprp) + i(vprn))/2
alter vprp ac = 0
alter vprn ac = 0
alter iprp ac = 1
alter iprn ac = 1
ac dec 20 1k 2g
let vxc = (v(xp) + v(xn))/2
let ixc = (i(vprp) + i(vprn))/2

* ==============================================================================
* Loop gains and margins
* ==============================================================================

let tdm = -1/(1 - 1/(2*(ac2.ixd*ac3.vxd - ac2.vxd*ac3.ixd) + ac2.vxd + ac3.ixd))
let tcm = -1/(1 - 1/(2*(ac4.ixc*vxc - ac4.vxc*ixc) + ac4.vxc + ixc))
let tdm_db = db(tdm)
let tdm_ph = 180*cph(tdm)/pi
let tcm_db = db(tcm)
let tcm_ph = 180*cph(tcm)/pi

meas ac ugf_hz when tdm_db=0 fall=1
meas ac ph_dm find tdm_ph at=ugf_hz
meas ac cm_ugf_hz when tcm_db=0 fall=1
meas ac ph_cm find tcm_ph at=cm_ugf_hz
meas ac loop_gain_db find tdm_db at=1e3
* Margins are wrapped into -180 to 180 degrees, because cph unwraps the
* phase from 1 kHz and a low-frequency doublet can leave it a turn away.
let pm = 180 + ph_dm
let pm = pm - 360*floor((pm + 180)/360)
let cmpm = 180 + ph_cm
let cmpm = cmpm - 360*floor((cmpm + 180)/360)
echo pm_deg = $&pm
echo cm_pm_deg = $&cmpm

.endc

.end
