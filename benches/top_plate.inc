* ------------------------------------------------------------------------------
* top_plate.inc    copies of fc_sc1 that measure Cs1 and its top plate
* ------------------------------------------------------------------------------

* Ctop is the capacitance that P1 resets together with Cs1: the top plate's
* own wiring and the junctions and overlaps of the two switches on it. The
* top plates are not ports of fc_sc1, so Ctop is read at SUMN (or SUMP) at
* 1 kHz as the difference of three copies:
*   A  P2 closed, bottom plates on the references:  Cs1 + Ctop + Csum
*   B  P1 closed, top plates on VCM:                 Csum
*   C  P2 closed, bottom plate driven through VINP:  Cs1 alone
* where Csum is the summing node's own capacitance. The deck that includes
* this file sets the AC magnitude of VTAN, VTBN and VTCP to 1 for the half
* on SUMN, and of VTAP, VTBP and VTCN for the half on SUMP. It needs the
* nets vcm, vrefp, vrefn, vbn and vdd.

VTHI thi 0 {vdd}
VTLO tlo 0 0

* copy A, integrating phase with DP asserted
RA1  tlo  ap1  1k
RA1B thi  ap1b 1k
RA1D tlo  ap1d 1k
RA1E thi  ap1db 1k
RA2  thi  ap2  1k
RA2B tlo  ap2b 1k
RA2D thi  ap2d 1k
RA2E tlo  ap2db 1k
RADP thi  adp  1k
RADB tlo  adpb 1k
RADN tlo  adn  1k
RANB thi  adnb 1k
RARS tlo  arst 1k
RAIP vcm  avip 1k
RAIN vcm  avin 1k
VTAP asump 0 dc 0.6 ac 0
VTAN asumn 0 dc 0.6 ac 0
VOAP aoutp 0 0.6
VOAN aoutn 0 0.6
XSCA avip avin vrefp vrefn vcm asump asumn aoutp aoutn vbn vbn
+    ap1 ap1b ap1d ap1db ap2 ap2b ap2d ap2db adp adpb adn adnb arst vdd 0 fc_sc1

* copy B, sampling phase
RB1  thi  bp1  1k
RB1B tlo  bp1b 1k
RB1D thi  bp1d 1k
RB1E tlo  bp1db 1k
RB2  tlo  bp2  1k
RB2B thi  bp2b 1k
RB2D tlo  bp2d 1k
RB2E thi  bp2db 1k
RBDP tlo  bdp  1k
RBDB thi  bdpb 1k
RBDN tlo  bdn  1k
RBNB thi  bdnb 1k
RBRS tlo  brst 1k
RBIP vcm  bvip 1k
RBIN vcm  bvin 1k
VTBP bsump 0 dc 0.6 ac 0
VTBN bsumn 0 dc 0.6 ac 0
VOBP boutp 0 0.6
VOBN boutn 0 0.6
XSCB bvip bvin vrefp vrefn vcm bsump bsumn boutp boutn vbn vbn
+    bp1 bp1b bp1d bp1db bp2 bp2b bp2d bp2db bdp bdpb bdn bdnb brst vdd 0 fc_sc1

* copy C, P2 closed with the bottom plates on the inputs
RC1  tlo  cp1  1k
RC1B thi  cp1b 1k
RC1D thi  cp1d 1k
RC1E tlo  cp1db 1k
RC2  thi  cp2  1k
RC2B tlo  cp2b 1k
RC2D tlo  cp2d 1k
RC2E thi  cp2db 1k
RCDP tlo  cdp  1k
RCDB thi  cdpb 1k
RCDN tlo  cdn  1k
RCNB thi  cdnb 1k
RCRS tlo  crst 1k
VTCP cvps 0 dc 0.6 ac 0
VTCN cvns 0 dc 0.6 ac 0
RCIP cvps cvip 1k
RCIN cvns cvin 1k
VSCP csump 0 0.6
VSCN csumn 0 0.6
VOCP coutp 0 0.6
VOCN coutn 0 0.6
XSCC cvip cvin vrefp vrefn vcm csump csumn coutp coutn vbn vbn
+    cp1 cp1b cp1d cp1db cp2 cp2b cp2d cp2db cdp cdpb cdn cdnb crst vdd 0 fc_sc1
