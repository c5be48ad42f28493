* ------------------------------------------------------------------------------
* fc_sc2.spice    switched-capacitor network of the second integrator
* ------------------------------------------------------------------------------

* SUMP and SUMN are named after the OTA inputs that they meet, as in fc_sc1.
* The P half lands on SUMN and closes on OUTP. Its C2v samples V1N and its
* C2y takes VREFN when AP is high, so V2 moves by -(C2v/Ci2) V1 and by
* +(C2y/Ci2) 0.6 V for Y1 = +1.

* ==============================================================================
* Switches
* ==============================================================================

* Longer channels for mid-rail, as in fc_sc1. These charge 600 fF at most, so
* they are smaller than stage 1's and still within 1 kohm at ss_cold.
.subckt fc_sc2_swmid A B ON ONB VDD VSS
XMN A ON  B VSS sg13_lv_nmos w=20u l=0.5u ng=4     $ carries the passed voltage below mid-rail
XMP A ONB B VDD sg13_lv_pmos w=24u l=0.3u ng=6     $ 0.75 kohm peak at ss_cold with XMN, near 0.66 V
.ends fc_sc2_swmid

.subckt fc_sc2_swrefp A B ON ONB VDD VSS
XMP A ONB B VDD sg13_lv_pmos w=3u  l=0.13u         $ 1.4 kohm into 100 fF, 0.15 ns
XMN A ON  B VSS sg13_lv_nmos w=0.5u l=0.13u        $ nearly off at 0.9 V, minimum
.ends fc_sc2_swrefp

.subckt fc_sc2_swrefn A B ON ONB VDD VSS
XMN A ON  B VSS sg13_lv_nmos w=2u  l=0.13u         $ 1.6 kohm into 100 fF, 0.16 ns
XMP A ONB B VDD sg13_lv_pmos w=0.5u l=0.13u        $ nearly off at 0.3 V, minimum
.ends fc_sc2_swrefn

.subckt fc_sc2_swcm A B ON ONB VDD VSS
XMN A ON  B VSS sg13_lv_nmos w=2u  l=0.5u          $ long channel for mid-rail, about 10 kohm
XMP A ONB B VDD sg13_lv_pmos w=2u  l=0.3u          $ as XMN
.ends fc_sc2_swcm

* ==============================================================================
* Network
* ==============================================================================

.subckt fc_sc2 V1P V1N VREFP VREFN VCM SUMP SUMN OUTP OUTN CMFB VBN
+ P1 P1B P1D P1DB P2 P2B P2D P2DB AP APB AN ANB FP FPB FN FNB RST VDD VSS

* reset inversion
XMRN RSTB RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u   $ drives two PMOS gates, 30 fF
XMRP RSTB RST VDD VDD sg13_lv_pmos w=1u   l=0.13u   $ twice XMRN for equal edges

* ------------------------------------------------------------------------------
* P half
* ------------------------------------------------------------------------------

* C2v branch, sampling V1 cross-coupled
XSWVP  V1N   BVP   P1D P1DB VDD VSS fc_sc2_swmid
XSWVCP BVP   VCM   P2D P2DB VDD VSS fc_sc2_swmid

* C2y branch, rails swapped
XSWYCP BYP   VCM   P1D P1DB VDD VSS fc_sc2_swmid
XSWYNP VREFN BYP   AP  APB  VDD VSS fc_sc2_swrefn
XSWYPP VREFP BYP   AN  ANB  VDD VSS fc_sc2_swrefp

* C2f branch, normal rails
XSWFCP BFP   VCM   P1D P1DB VDD VSS fc_sc2_swmid
XSWFPP VREFP BFP   FP  FPB  VDD VSS fc_sc2_swrefp
XSWFNP VREFN BFP   FN  FNB  VDD VSS fc_sc2_swrefn

* shared top plate
XSWCP  TOPP  VCM   P1  P1B  VDD VSS fc_sc2_swmid
XSWSP  TOPP  SUMN  P2  P2B  VDD VSS fc_sc2_swmid

* input capacitors
XCVP1  TOPP BVP cap_cmim w=8.11u l=8.11u            $ C2v, 4 x 100 fF units
XCVP2  TOPP BVP cap_cmim w=8.11u l=8.11u            $ unit
XCVP3  TOPP BVP cap_cmim w=8.11u l=8.11u            $ unit
XCVP4  TOPP BVP cap_cmim w=8.11u l=8.11u            $ unit
XCYP   TOPP BYP cap_cmim w=8.11u l=8.11u            $ C2y, one unit, C2v a1 = C2y
XCFP   TOPP BFP cap_cmim w=8.11u l=8.11u            $ C2f, one unit, c = C2y/C2f = 1

* Ci2, 5 x 100 fF
XCIP1  SUMN OUTP cap_cmim w=8.11u l=8.11u           $ unit, a2 = 1/5
XCIP2  SUMN OUTP cap_cmim w=8.11u l=8.11u           $ unit
XCIP3  SUMN OUTP cap_cmim w=8.11u l=8.11u           $ unit
XCIP4  SUMN OUTP cap_cmim w=8.11u l=8.11u           $ unit
XCIP5  SUMN OUTP cap_cmim w=8.11u l=8.11u           $ unit

* reset
XSWRP  SUMN  OUTP  RST RSTB VDD VSS fc_sc2_swmid

* ------------------------------------------------------------------------------
* N half
* ------------------------------------------------------------------------------

* C2v branch
XSWVN  V1P   BVN   P1D P1DB VDD VSS fc_sc2_swmid
XSWVCN BVN   VCM   P2D P2DB VDD VSS fc_sc2_swmid

* C2y branch
XSWYCN BYN   VCM   P1D P1DB VDD VSS fc_sc2_swmid
XSWYPN VREFP BYN   AP  APB  VDD VSS fc_sc2_swrefp
XSWYNN VREFN BYN   AN  ANB  VDD VSS fc_sc2_swrefn

* C2f branch
XSWFCN BFN   VCM   P1D P1DB VDD VSS fc_sc2_swmid
XSWFNN VREFN BFN   FP  FPB  VDD VSS fc_sc2_swrefn
XSWFPN VREFP BFN   FN  FNB  VDD VSS fc_sc2_swrefp

* shared top plate
XSWCN  TOPN  VCM   P1  P1B  VDD VSS fc_sc2_swmid
XSWSN  TOPN  SUMP  P2  P2B  VDD VSS fc_sc2_swmid

* input capacitors
XCVN1  TOPN BVN cap_cmim w=8.11u l=8.11u            $ unit
XCVN2  TOPN BVN cap_cmim w=8.11u l=8.11u            $ unit
XCVN3  TOPN BVN cap_cmim w=8.11u l=8.11u            $ unit
XCVN4  TOPN BVN cap_cmim w=8.11u l=8.11u            $ unit
XCYN   TOPN BYN cap_cmim w=8.11u l=8.11u            $ unit
XCFN   TOPN BFN cap_cmim w=8.11u l=8.11u            $ unit

* Ci2, 5 x 100 fF
XCIN1  SUMP OUTN cap_cmim w=8.11u l=8.11u           $ unit
XCIN2  SUMP OUTN cap_cmim w=8.11u l=8.11u           $ unit
XCIN3  SUMP OUTN cap_cmim w=8.11u l=8.11u           $ unit
XCIN4  SUMP OUTN cap_cmim w=8.11u l=8.11u           $ unit
XCIN5  SUMP OUTN cap_cmim w=8.11u l=8.11u           $ unit

* reset
XSWRN  SUMP  OUTN  RST RSTB VDD VSS fc_sc2_swmid

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------

* holding capacitors
XCCP   CMFB OUTP cap_cmim w=8.11u l=8.11u           $ 100 fF, a fifth of the 0.5 pF load
XCCN   CMFB OUTN cap_cmim w=8.11u l=8.11u           $ as XCCP

* refresh capacitors, half the error removed each clock
XCRP   RTOPP RBOTP cap_cmim w=8.11u l=8.11u         $ 100 fF, equal to the holding capacitor
XCRN   RTOPN RBOTN cap_cmim w=8.11u l=8.11u         $ as XCRP

* refresh switches, joined to the outputs in P1 as in fc_sc1
XSWQP1 RBOTP OUTP  P1  P1B  VDD VSS fc_sc2_swcm
XSWQP2 RTOPP CMFB  P1  P1B  VDD VSS fc_sc2_swcm
XSWQP3 RBOTP VCM   P2  P2B  VDD VSS fc_sc2_swcm
XSWQP4 RTOPP VBN   P2  P2B  VDD VSS fc_sc2_swcm
XSWQN1 RBOTN OUTN  P1  P1B  VDD VSS fc_sc2_swcm
XSWQN2 RTOPN CMFB  P1  P1B  VDD VSS fc_sc2_swcm
XSWQN3 RBOTN VCM   P2  P2B  VDD VSS fc_sc2_swcm
XSWQN4 RTOPN VBN   P2  P2B  VDD VSS fc_sc2_swcm

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* bottom plates, 1.6 fF of Metal5 to substrate a unit and their wire
CWBVP  BVP   VSS 12f
CWBVN  BVN   VSS 12f
CWBYP  BYP   VSS 5f
CWBYN  BYN   VSS 5f
CWBFP  BFP   VSS 5f
CWBFN  BFN   VSS 5f

* shared top plates and their switches
CWTOPP TOPP  VSS 8f
CWTOPN TOPN  VSS 8f

* refresh capacitor plates
CWRBP  RBOTP VSS 3f
CWRBN  RBOTN VSS 3f
CWRTP  RTOPP VSS 2f
CWRTN  RTOPN VSS 2f

.ends fc_sc2
