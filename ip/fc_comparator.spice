* ------------------------------------------------------------------------------
* fc_comparator.spice    StrongARM comparator with NAND SR latch
* ------------------------------------------------------------------------------

.subckt fc_comparator INP INN STROBE Q QB VDD VSS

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
* NAND SR latch
* ==============================================================================

* Q = NAND(SETB, QB), set when OUTN falls (INP above INN)
XM20 Q    SETB VDD VDD sg13_lv_pmos w=1.5u l=0.13u         $ two DAC drivers and the logic input
XM21 Q    QB   VDD VDD sg13_lv_pmos w=1.5u l=0.13u         $ as XM20
XM22 Q    SETB NQ  VSS sg13_lv_nmos w=1.5u l=0.13u         $ stack of two, as wide as the PMOS
XM23 NQ   QB   VSS VSS sg13_lv_nmos w=1.5u l=0.13u         $ as XM22

* QB = NAND(RESB, Q)
XM24 QB   RESB VDD VDD sg13_lv_pmos w=1.5u l=0.13u         $ matched to XM20 for equal edges
XM25 QB   Q    VDD VDD sg13_lv_pmos w=1.5u l=0.13u         $ matched to XM21
XM26 QB   RESB NQB VSS sg13_lv_nmos w=1.5u l=0.13u         $ matched to XM22
XM27 NQB  Q    VSS VSS sg13_lv_nmos w=1.5u l=0.13u         $ matched to XM23

.ends fc_comparator
