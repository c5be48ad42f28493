* ------------------------------------------------------------------------------
* fc_comparator.spice    StrongARM comparator with resettable SR latch
* ------------------------------------------------------------------------------

.subckt fc_comparator INP INN STROBE RST Q QB VDD VSS

* ==============================================================================
* StrongARM core
* ==============================================================================

* tail and input pair
XM1  TAIL STROBE VSS  VSS sg13_lv_nmos w=4u l=0.13u ng=2   $ switch only, the pair sets the current
XM2  DIP  INP    TAIL VSS sg13_lv_nmos w=4u l=0.5u  ng=2   $ WL = 2 um2, pair sigma 3.9 mV (Pelgrom)
XM3  DIN  INN    TAIL VSS sg13_lv_nmos w=4u l=0.5u  ng=2   $ matched to XM2

* cross-coupled latch
XM4  OUTN OUTP DIP  VSS sg13_lv_nmos w=2u l=0.3u           $ 0.6 um2, offset divided by the pair gain
XM5  OUTP OUTN DIN  VSS sg13_lv_nmos w=2u l=0.3u           $ matched to XM4
XM6  OUTN OUTP VDD  VDD sg13_lv_pmos w=2u l=0.2u           $ 0.4 um2, regenerates to VDD
XM7  OUTP OUTN VDD  VDD sg13_lv_pmos w=2u l=0.2u           $ matched to XM6

* reset switches
* The inner nodes are precharged too, so no charge of the last decision is left.
XM8  OUTN STROBE VDD VDD sg13_lv_pmos w=1u   l=0.13u       $ precharges the output in under 2 ns
XM9  OUTP STROBE VDD VDD sg13_lv_pmos w=1u   l=0.13u       $ matched to XM8
XM10 DIP  STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u       $ inner node, half the load of XM8
XM11 DIN  STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u       $ matched to XM10

* ==============================================================================
* Output buffers
* ==============================================================================

* A buffer on each side keeps the latch state off the core outputs. Loaded by
* the NAND gates directly, the core saw a gate capacitance that depended on the
* last decision and resolved 1 mV the same way twice. The first inverters
* switch low (strong NMOS) to ignore the common-mode dip before regeneration.
XM12 SET   OUTN VSS VSS sg13_lv_nmos w=1u   l=0.13u        $ threshold below mid-rail
XM13 SET   OUTN VDD VDD sg13_lv_pmos w=0.5u l=0.13u        $ weak pull-up for the low threshold
XM14 SETB  SET  VSS VSS sg13_lv_nmos w=1u   l=0.13u        $ drives one NAND pair
XM15 SETB  SET  VDD VDD sg13_lv_pmos w=2u   l=0.13u        $ twice XM14 for equal edges
XM16 RES   OUTP VSS VSS sg13_lv_nmos w=1u   l=0.13u        $ matched to XM12
XM17 RES   OUTP VDD VDD sg13_lv_pmos w=0.5u l=0.13u        $ matched to XM13
XM18 RESB  RES  VSS VSS sg13_lv_nmos w=1u   l=0.13u        $ matched to XM14
XM19 RESB  RES  VDD VDD sg13_lv_pmos w=2u   l=0.13u        $ matched to XM15

* ==============================================================================
* SR latch with reset
* ==============================================================================

* RST forces Q low and so QB high. Without it both gates of the NAND latch sat
* at mid-rail in the operating point, which half-opened both reference
* selects of stage 1 and shorted VREFP to VREFN.

* Q = NOT(SETB.QB + RST), set when OUTN falls (INP above INN)
XM28 QP   RST  VDD VDD sg13_lv_pmos w=3u   l=0.13u         $ in series with both pull-ups, twice as wide
XM20 Q    SETB QP  VDD sg13_lv_pmos w=1.5u l=0.13u         $ two DAC drivers and the logic input
XM21 Q    QB   QP  VDD sg13_lv_pmos w=1.5u l=0.13u         $ as XM20
XM22 Q    QB   NQ  VSS sg13_lv_nmos w=1.5u l=0.13u         $ stack of two, QB switches last
XM23 NQ   SETB VSS VSS sg13_lv_nmos w=1.5u l=0.13u         $ as XM22
XM29 Q    RST  VSS VSS sg13_lv_nmos w=0.5u l=0.13u         $ holds Q low during reset only

* QB = NAND(RESB, Q)
XM24 QB   RESB VDD VDD sg13_lv_pmos w=1.5u l=0.13u         $ matched to XM20 for equal edges
XM25 QB   Q    VDD VDD sg13_lv_pmos w=1.5u l=0.13u         $ matched to XM21
XM26 QB   Q    NQB VSS sg13_lv_nmos w=1.5u l=0.13u         $ stack of two, Q switches last
XM27 NQB  RESB VSS VSS sg13_lv_nmos w=1.5u l=0.13u         $ matched to XM23

* ==============================================================================
* Estimated wire loads
* ==============================================================================

* every internal net, about 20 um of wire, equal on both sides
Cw_tail TAIL VSS 2f
Cw_dip  DIP  VSS 2f
Cw_din  DIN  VSS 2f
Cw_outp OUTP VSS 2f
Cw_outn OUTN VSS 2f
Cw_set  SET  VSS 2f
Cw_setb SETB VSS 2f
Cw_res  RES  VSS 2f
Cw_resb RESB VSS 2f
Cw_qp   QP   VSS 2f
Cw_nq   NQ   VSS 2f
Cw_nqb  NQB  VSS 2f

.ends fc_comparator
