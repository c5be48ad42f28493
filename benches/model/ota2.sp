firstcascade OTA2 loop for the model
* ------------------------------------------------------------------------------
* ota2.sp    OTA2 loop gain at the bias of one mode
* ------------------------------------------------------------------------------

* Integrator 2 is held in P2 with AP and FP asserted for the loop gain of
* OTA2 in its integrating phase, with the wire loads of fc_integrator2 and
* fc_modulator.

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
VRPS  vrps  0     0.9
RVRP  vrps  vrefp 100
VRNS  vrns  0     0.3
RVRN  vrns  vrefn 100
VMODE vmode 0     {vdd*modeh}
RMODE vmode modeh 1k

IREF  vdd   iref  5u
RIREF vdd   iref  10meg

XBIAS iref modeh vbn vbp vbpc vbnc vdd 0 fc_bias

* ==============================================================================
* Integrator 2 held in P2 with AP and FP asserted
* ==============================================================================

VHI  hi   0 {vdd}
VLO  lo   0 0
RP1  lo   p1   1k
RP1B hi   p1b  1k
RP1D lo   p1d  1k
RP1E hi   p1db 1k
RP2  hi   p2   1k
RP2B lo   p2b  1k
RP2D hi   p2d  1k
RP2E lo   p2db 1k
RAP  hi   ap   1k
RAPB lo   apb  1k
RAN  lo   an   1k
RANB hi   anb  1k
RFP  hi   fp   1k
RFPB lo   fpb  1k
RFN  lo   fn   1k
RFNB hi   fnb  1k
RRST lo   rst  1k
RV1P vcm  v1p  1k
RV1N vcm  v1n  1k

XSC2 v1p v1n vrefp vrefn vcm sump sumn outp outn cmfb vbn
+    p1 p1b p1d p1db p2 p2b p2d p2db ap apb an anb fp fpb fn fnb rst vdd 0 fc_sc2

XOTA sump sumn xp xn cmfb vbn vbp vbpc vbnc vdd 0 fc_ota2
VPRP xp outp dc 0 ac 1
VPRN xn outn dc 0 ac -1
IPRP 0  xp   dc 0 ac 0
IPRN 0  xn   dc 0 ac 0

* wire loads of fc_integrator2, and V2's wire and comparator in fc_modulator
CWSP sump 0 8f
CWSN sumn 0 8f
CWOP outp 0 33f
CWON outn 0 33f
CWCM cmfb 0 8f
XCMP outp outn hi lo q qb vdd 0 fc_comparator

* DC operating point as after reset. The inductors are shorts at DC and
* open at the frequencies measured.
LDCP outp sumn 1e12
LDCN outn sump 1e12
ECM1 cm1  vbn  outp vcm 0.5
ECM2 cm2  cm1  outn vcm 0.5
LCM  cm2  cmfb 1e12

.nodeset v(outp)=0.6 v(outn)=0.6 v(sump)=0.6 v(sumn)=0.6 v(cmfb)=0.45

.control

* ==============================================================================
* Loop gain
* ==============================================================================

ac dec 20 1k 1g
let vxd = (v(xp) - v(xn))/2
let ixd = (i(vprp) - i(vprn))/2
alter vprp ac = 0
alter vprn ac = 0
alter iprp ac = 1
alter iprn ac = -1
ac dec 20 1k 1g
let vxd = (v(xp) - v(xn))/2
let ixd = (i(vprp) - i(vprn))/2
let tdm = -1/(1 - 1/(2*(ac1.ixd*vxd - ac1.vxd*ixd) + ac1.vxd + ixd))
let tdm_db = db(tdm)
meas ac loop_ugf_hz when tdm_db=0 fall=1
echo "loop_ugf_hz = $&loop_ugf_hz" > ota2_figures.txt
rusage all
.endc

.end
