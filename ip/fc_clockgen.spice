* ------------------------------------------------------------------------------
* fc_clockgen.spice    two-phase non-overlapping clock generator
* ------------------------------------------------------------------------------

* Each phase line drives the transmission-gate switches of both integrators,
* about 0.3 pF of gate and wire. The non-overlap gap and the early-to-late
* delay come from rppd-cmim delays, because an RC delay moves with process
* and supply far less than a gate delay does.

.subckt fc_clockgen CLK P1 P1B P1D P1DB P2 P2B P2D P2DB STROBE VDD VSS

* ==============================================================================
* Input buffer
* ==============================================================================

XM1  CKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u           $ sharpens the 1 ns source edge
XM2  CKB CLK VDD VDD sg13_lv_pmos w=1u   l=0.13u           $ twice XM1 for a mid-rail threshold
XM3  CK  CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u           $ drives one NOR input only
XM4  CK  CKB VDD VDD sg13_lv_pmos w=1u   l=0.13u           $ twice XM3

* ==============================================================================
* Phase 1
* ==============================================================================

* N1 = NOR(CKB, FB2), high while CLK is high and phase 2 is off
XM10 N1  CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u           $ light load, a predriver only
XM11 N1  FB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u           $ as XM10
XM12 S1  CKB VDD VDD sg13_lv_pmos w=2u   l=0.13u           $ series pair, twice as wide
XM13 N1  FB2 S1  VDD sg13_lv_pmos w=2u   l=0.13u           $ as XM12

* predrivers
XM14 A1  N1  VSS VSS sg13_lv_nmos w=1u   l=0.13u           $ fan-out of about four into the drivers
XM15 A1  N1  VDD VDD sg13_lv_pmos w=2u   l=0.13u           $ twice XM14
XM16 B1  A1  VSS VSS sg13_lv_nmos w=1u   l=0.13u           $ drives XM20, XM21 and XR1
XM17 B1  A1  VDD VDD sg13_lv_pmos w=2u   l=0.13u           $ twice XM16

* early phase drivers
XM18 P1  A1  VSS VSS sg13_lv_nmos w=4u   l=0.13u ng=2      $ 0.3 pF line, edge below 1 ns at ss_cold
XM19 P1  A1  VDD VDD sg13_lv_pmos w=8u   l=0.13u ng=4      $ PMOS twice as wide for equal edges
XM20 P1B B1  VSS VSS sg13_lv_nmos w=4u   l=0.13u ng=2      $ as XM18
XM21 P1B B1  VDD VDD sg13_lv_pmos w=8u   l=0.13u ng=4      $ as XM19

* early-to-late delay
XR1  B1  R1  VSS rppd w=0.5u l=63u                         $ 33 kohm with XC1 gives 0.69 RC = 2.3 ns
XC1  R1  VSS cap_cmim w=8u l=8u                            $ 96 fF
XM22 D1A R1  VSS VSS sg13_lv_nmos w=0.5u l=0.13u           $ small, so the slow ramp draws little current
XM23 D1A R1  VDD VDD sg13_lv_pmos w=1u   l=0.13u           $ twice XM22 for a mid-rail threshold
XM24 D1B D1A VSS VSS sg13_lv_nmos w=1u   l=0.13u           $ predriver as XM16
XM25 D1B D1A VDD VDD sg13_lv_pmos w=2u   l=0.13u           $ as XM17

* late phase drivers
XM26 P1D  D1A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2       $ as XM18
XM27 P1D  D1A VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4       $ as XM19
XM28 P1DB D1B VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2       $ as XM18
XM29 P1DB D1B VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4       $ as XM19

* non-overlap feedback
* Taken from the loaded P1DB line, the last of phase 1 to switch off, so the
* gap includes its own edge.
XR2  P1DB R2  VSS rppd w=0.5u l=63u                        $ as XR1
XC2  R2  VSS cap_cmim w=8u l=8u                            $ as XC1
XM30 FB1 R2  VSS VSS sg13_lv_nmos w=0.5u l=0.13u           $ as XM22
XM31 FB1 R2  VDD VDD sg13_lv_pmos w=1u   l=0.13u           $ as XM23

* ==============================================================================
* Phase 2
* ==============================================================================

* N2 = NOR(CK, FB1), high while CLK is low and phase 1 is off
XM40 N2  CK  VSS VSS sg13_lv_nmos w=0.5u l=0.13u           $ as XM10
XM41 N2  FB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u           $ as XM11
XM42 S2  CK  VDD VDD sg13_lv_pmos w=2u   l=0.13u           $ as XM12
XM43 N2  FB1 S2  VDD sg13_lv_pmos w=2u   l=0.13u           $ as XM13

* predrivers
XM44 A2  N2  VSS VSS sg13_lv_nmos w=1u   l=0.13u           $ as XM14
XM45 A2  N2  VDD VDD sg13_lv_pmos w=2u   l=0.13u           $ as XM15
XM46 B2  A2  VSS VSS sg13_lv_nmos w=1u   l=0.13u           $ as XM16
XM47 B2  A2  VDD VDD sg13_lv_pmos w=2u   l=0.13u           $ as XM17

* early phase drivers
XM48 P2  A2  VSS VSS sg13_lv_nmos w=4u   l=0.13u ng=2      $ as XM18
XM49 P2  A2  VDD VDD sg13_lv_pmos w=8u   l=0.13u ng=4      $ as XM19
XM50 P2B B2  VSS VSS sg13_lv_nmos w=4u   l=0.13u ng=2      $ as XM20
XM51 P2B B2  VDD VDD sg13_lv_pmos w=8u   l=0.13u ng=4      $ as XM21

* early-to-late delay
XR3  B2  R3  VSS rppd w=0.5u l=63u                         $ as XR1
XC3  R3  VSS cap_cmim w=8u l=8u                            $ as XC1
XM52 D2A R3  VSS VSS sg13_lv_nmos w=0.5u l=0.13u           $ as XM22
XM53 D2A R3  VDD VDD sg13_lv_pmos w=1u   l=0.13u           $ as XM23
XM54 D2B D2A VSS VSS sg13_lv_nmos w=1u   l=0.13u           $ as XM24
XM55 D2B D2A VDD VDD sg13_lv_pmos w=2u   l=0.13u           $ as XM25

* late phase drivers
XM56 P2D  D2A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2       $ as XM26
XM57 P2D  D2A VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4       $ as XM27
XM58 P2DB D2B VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2       $ as XM28
XM59 P2DB D2B VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4       $ as XM29

* non-overlap feedback
XR4  P2DB R4  VSS rppd w=0.5u l=63u                        $ as XR2
XC4  R4  VSS cap_cmim w=8u l=8u                            $ as XC2
XM60 FB2 R4  VSS VSS sg13_lv_nmos w=0.5u l=0.13u           $ as XM30
XM61 FB2 R4  VDD VDD sg13_lv_pmos w=1u   l=0.13u           $ as XM31

* ==============================================================================
* Comparator strobe
* ==============================================================================

* STROBE = NOT P1, so it rises only after the phase-1 top plates have opened
XM70 STROBE P1 VSS VSS sg13_lv_nmos w=1u l=0.13u           $ two comparators, about 60 fF
XM71 STROBE P1 VDD VDD sg13_lv_pmos w=2u l=0.13u           $ twice XM70

.ends fc_clockgen
