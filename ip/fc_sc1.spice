* ------------------------------------------------------------------------------
* fc_sc1.spice    switched-capacitor network of the first integrator
* ------------------------------------------------------------------------------

* SUMP and SUMN are named after the OTA inputs that they meet. The VINP half
* therefore lands on SUMN, whose integrating capacitor closes on OUTP.
* P2D and P2DB are not used here, because DP and DN already carry the late
* phase of stage 1's only bottom-plate switches in P2.

* ==============================================================================
* Switches
* ==============================================================================

* Mid-rail switches take longer channels, because this kit's threshold falls
* with length and a minimum-length gate has almost no overdrive at 0.6 V and
* 1.08 V. The resistance peaks between 0.65 and 0.7 V at the slow corners,
* where XMN is nearly off, so XMP is the wider device.
.subckt fc_sc1_swmid A B ON ONB VDD VSS
XMN A ON  B VSS sg13_lv_nmos w=24u l=0.5u ng=4     $ carries the passed voltage below mid-rail
XMP A ONB B VDD sg13_lv_pmos w=30u l=0.3u ng=6     $ 0.6 kohm peak at ss_cold with XMN, 5 um fingers as drawn
.ends fc_sc1_swmid

.subckt fc_sc1_swrefp A B ON ONB VDD VSS
XMP A ONB B VDD sg13_lv_pmos w=12u l=0.13u ng=4    $ 0.9 V gives 0.9 V of gate drive, about 0.35 kohm
XMN A ON  B VSS sg13_lv_nmos w=1u  l=0.13u         $ nearly off at 0.9 V, minimum
.ends fc_sc1_swrefp

.subckt fc_sc1_swrefn A B ON ONB VDD VSS
XMN A ON  B VSS sg13_lv_nmos w=8u  l=0.13u ng=2    $ 0.3 V gives 0.8 V of gate drive, about 0.3 kohm
XMP A ONB B VDD sg13_lv_pmos w=1u  l=0.13u         $ nearly off at 0.3 V, minimum
.ends fc_sc1_swrefn

* Common-mode refresh switches charge 100 fF, so a few kohm is plenty and
* small gates keep charge injection off the CMFB node.
.subckt fc_sc1_swcm A B ON ONB VDD VSS
XMN A ON  B VSS sg13_lv_nmos w=2u  l=0.5u          $ long channel for mid-rail, about 10 kohm
XMP A ONB B VDD sg13_lv_pmos w=2u  l=0.3u          $ as XMN
.ends fc_sc1_swcm

* ==============================================================================
* Network
* ==============================================================================

.subckt fc_sc1 VINP VINN VREFP VREFN VCM SUMP SUMN OUTP OUTN CMFB VBN
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB RST VDD VSS

* reset inversion
XMRN RSTB RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u   $ drives two PMOS gates, 40 fF
XMRP RSTB RST VDD VDD sg13_lv_pmos w=1u   l=0.13u   $ twice XMRN for equal edges

* ------------------------------------------------------------------------------
* VINP half
* ------------------------------------------------------------------------------

* input sampling and top plate
XSWIP  VINP  BOTP  P1D P1DB VDD VSS fc_sc1_swmid
XSWCP  TOPP  VCM   P1  P1B  VDD VSS fc_sc1_swmid
XSWSP  TOPP  SUMN  P2  P2B  VDD VSS fc_sc1_swmid

* reference selection
XSWPP  VREFP BOTP  DP  DPB  VDD VSS fc_sc1_swrefp
XSWNP  VREFN BOTP  DN  DNB  VDD VSS fc_sc1_swrefn

* Cs1, 4 x 1.5 pF
XCSP1  TOPP BOTP cap_cmim w=31.55u l=31.55u         $ 1.5 pF unit of the common-centroid array
XCSP2  TOPP BOTP cap_cmim w=31.55u l=31.55u         $ unit
XCSP3  TOPP BOTP cap_cmim w=31.55u l=31.55u         $ unit
XCSP4  TOPP BOTP cap_cmim w=31.55u l=31.55u         $ unit

* Ci1, 16 x 1.5 pF
XCIP1  SUMN OUTP cap_cmim w=31.55u l=31.55u         $ unit, a1 = 4/16
XCIP2  SUMN OUTP cap_cmim w=31.55u l=31.55u         $ unit
XCIP3  SUMN OUTP cap_cmim w=31.55u l=31.55u         $ unit
XCIP4  SUMN OUTP cap_cmim w=31.55u l=31.55u         $ unit
XCIP5  SUMN OUTP cap_cmim w=31.55u l=31.55u         $ unit
XCIP6  SUMN OUTP cap_cmim w=31.55u l=31.55u         $ unit
XCIP7  SUMN OUTP cap_cmim w=31.55u l=31.55u         $ unit
XCIP8  SUMN OUTP cap_cmim w=31.55u l=31.55u         $ unit
XCIP9  SUMN OUTP cap_cmim w=31.55u l=31.55u         $ unit
XCIP10 SUMN OUTP cap_cmim w=31.55u l=31.55u         $ unit
XCIP11 SUMN OUTP cap_cmim w=31.55u l=31.55u         $ unit
XCIP12 SUMN OUTP cap_cmim w=31.55u l=31.55u         $ unit
XCIP13 SUMN OUTP cap_cmim w=31.55u l=31.55u         $ unit
XCIP14 SUMN OUTP cap_cmim w=31.55u l=31.55u         $ unit
XCIP15 SUMN OUTP cap_cmim w=31.55u l=31.55u         $ unit
XCIP16 SUMN OUTP cap_cmim w=31.55u l=31.55u         $ unit

* reset
XSWRP  SUMN  OUTP  RST RSTB VDD VSS fc_sc1_swmid

* ------------------------------------------------------------------------------
* VINN half
* ------------------------------------------------------------------------------

* input sampling and top plate
XSWIN  VINN  BOTN  P1D P1DB VDD VSS fc_sc1_swmid
XSWCN  TOPN  VCM   P1  P1B  VDD VSS fc_sc1_swmid
XSWSN  TOPN  SUMP  P2  P2B  VDD VSS fc_sc1_swmid

* reference selection, rails crossed against the VINP half
XSWPN  VREFP BOTN  DN  DNB  VDD VSS fc_sc1_swrefp
XSWNN  VREFN BOTN  DP  DPB  VDD VSS fc_sc1_swrefn

* Cs1, 4 x 1.5 pF
XCSN1  TOPN BOTN cap_cmim w=31.55u l=31.55u         $ unit
XCSN2  TOPN BOTN cap_cmim w=31.55u l=31.55u         $ unit
XCSN3  TOPN BOTN cap_cmim w=31.55u l=31.55u         $ unit
XCSN4  TOPN BOTN cap_cmim w=31.55u l=31.55u         $ unit

* Ci1, 16 x 1.5 pF
XCIN1  SUMP OUTN cap_cmim w=31.55u l=31.55u         $ unit
XCIN2  SUMP OUTN cap_cmim w=31.55u l=31.55u         $ unit
XCIN3  SUMP OUTN cap_cmim w=31.55u l=31.55u         $ unit
XCIN4  SUMP OUTN cap_cmim w=31.55u l=31.55u         $ unit
XCIN5  SUMP OUTN cap_cmim w=31.55u l=31.55u         $ unit
XCIN6  SUMP OUTN cap_cmim w=31.55u l=31.55u         $ unit
XCIN7  SUMP OUTN cap_cmim w=31.55u l=31.55u         $ unit
XCIN8  SUMP OUTN cap_cmim w=31.55u l=31.55u         $ unit
XCIN9  SUMP OUTN cap_cmim w=31.55u l=31.55u         $ unit
XCIN10 SUMP OUTN cap_cmim w=31.55u l=31.55u         $ unit
XCIN11 SUMP OUTN cap_cmim w=31.55u l=31.55u         $ unit
XCIN12 SUMP OUTN cap_cmim w=31.55u l=31.55u         $ unit
XCIN13 SUMP OUTN cap_cmim w=31.55u l=31.55u         $ unit
XCIN14 SUMP OUTN cap_cmim w=31.55u l=31.55u         $ unit
XCIN15 SUMP OUTN cap_cmim w=31.55u l=31.55u         $ unit
XCIN16 SUMP OUTN cap_cmim w=31.55u l=31.55u         $ unit

* reset
XSWRN  SUMP  OUTN  RST RSTB VDD VSS fc_sc1_swmid

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------

* The refresh capacitors join the outputs in P1, so the integrating phase
* sees only the holding pair. They take VCM - VBN in P2.

* holding capacitors
XCCP1  CMFB OUTP cap_cmim w=8.11u l=8.11u           $ 200 fF a side, small against the OTA load
XCCP2  CMFB OUTP cap_cmim w=8.11u l=8.11u           $ as XCCP1
XCCN1  CMFB OUTN cap_cmim w=8.11u l=8.11u           $ as XCCP1
XCCN2  CMFB OUTN cap_cmim w=8.11u l=8.11u           $ as XCCP1

* refresh capacitors, a third of the error removed each clock
XCRP   RTOPP RBOTP cap_cmim w=8.11u l=8.11u         $ 100 fF, half the holding capacitor
XCRN   RTOPN RBOTN cap_cmim w=8.11u l=8.11u         $ as XCRP

* refresh switches
XSWQP1 RBOTP OUTP  P1  P1B  VDD VSS fc_sc1_swcm
XSWQP2 RTOPP CMFB  P1  P1B  VDD VSS fc_sc1_swcm
XSWQP3 RBOTP VCM   P2  P2B  VDD VSS fc_sc1_swcm
XSWQP4 RTOPP VBN   P2  P2B  VDD VSS fc_sc1_swcm
XSWQN1 RBOTN OUTN  P1  P1B  VDD VSS fc_sc1_swcm
XSWQN2 RTOPN CMFB  P1  P1B  VDD VSS fc_sc1_swcm
XSWQN3 RBOTN VCM   P2  P2B  VDD VSS fc_sc1_swcm
XSWQN4 RTOPN VBN   P2  P2B  VDD VSS fc_sc1_swcm

.ends fc_sc1
