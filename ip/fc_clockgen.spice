* ------------------------------------------------------------------------------
* fc_clockgen.spice    two-phase non-overlapping clock generator
* ------------------------------------------------------------------------------

* Each phase line drives the transmission-gate switches of both integrators,
* about 0.3 pF of gate and wire. The non-overlap gap and the early-to-late
* delay come from pairs of long-channel inverters. An rppd-cmim delay would
* move less with process, but its slow ramp into the next gate stopped the
* whole-modulator transient with a timestep too small at every few clocks.
* Two stages in place of six cut the whole-modulator CPU time, because each
* stage switching is a burst of short timesteps after every CLK edge.

.subckt fc_clockgen CLK RST P1 P1B P1D P1DB P2 P2B P2D P2DB STROBE VDD VSS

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
XM12 S1  FB2 VDD VDD sg13_lv_pmos w=2u   l=0.13u           $ series pair, twice as wide
XM13 N1  CKB S1  VDD sg13_lv_pmos w=2u   l=0.13u           $ clock switches last, so next to N1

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
XD1NA L1A  B1   VSS VSS sg13_lv_nmos w=0.3u l=2.2u $ long channel, 2.17 ns least gap at ff_cold
XD1PA L1A  B1   VDD VDD sg13_lv_pmos w=0.6u l=2.2u $ twice the NMOS width
XD1NB R1   L1A  VSS VSS sg13_lv_nmos w=0.3u l=2.2u $ as XD1NA
XD1PB R1   L1A  VDD VDD sg13_lv_pmos w=0.6u l=2.2u $ as XD1PA
XM22 D1A R1  VSS VSS sg13_lv_nmos w=0.5u l=0.13u           $ small, a light load on the delay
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
XD2NA L2A  P1DB VSS VSS sg13_lv_nmos w=0.3u l=2.2u $ as XD1NA
XD2PA L2A  P1DB VDD VDD sg13_lv_pmos w=0.6u l=2.2u $ as XD1PA
XD2NB R2   L2A  VSS VSS sg13_lv_nmos w=0.3u l=2.2u $ as XD2NA
XD2PB R2   L2A  VDD VDD sg13_lv_pmos w=0.6u l=2.2u $ as XD2PA
XM30 FB1 R2  VSS VSS sg13_lv_nmos w=0.5u l=0.13u           $ as XM22
XM31 FB1 R2  VDD VDD sg13_lv_pmos w=1u   l=0.13u           $ as XM23

* ==============================================================================
* Phase 2
* ==============================================================================

* N2 = NOR(CK, FB1), high while CLK is low and phase 1 is off
XM40 N2  CK  VSS VSS sg13_lv_nmos w=0.5u l=0.13u           $ as XM10
XM41 N2  FB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u           $ as XM11
XM42 S2  FB1 VDD VDD sg13_lv_pmos w=2u   l=0.13u           $ as XM12
XM43 N2  CK  S2  VDD sg13_lv_pmos w=2u   l=0.13u           $ as XM13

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
XD3NA L3A  B2   VSS VSS sg13_lv_nmos w=0.3u l=2.2u $ as XD1NA
XD3PA L3A  B2   VDD VDD sg13_lv_pmos w=0.6u l=2.2u $ as XD1PA
XD3NB R3   L3A  VSS VSS sg13_lv_nmos w=0.3u l=2.2u $ as XD3NA
XD3PB R3   L3A  VDD VDD sg13_lv_pmos w=0.6u l=2.2u $ as XD3PA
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
XD4NA L4A  P2DB VSS VSS sg13_lv_nmos w=0.3u l=2.2u $ as XD1NA
XD4PA L4A  P2DB VDD VDD sg13_lv_pmos w=0.6u l=2.2u $ as XD1PA
XD4NB R4   L4A  VSS VSS sg13_lv_nmos w=0.3u l=2.2u $ as XD4NA
XD4PB R4   L4A  VDD VDD sg13_lv_pmos w=0.6u l=2.2u $ as XD4PA
XM60 FB2 R4  VSS VSS sg13_lv_nmos w=0.5u l=0.13u           $ as XM30
XM61 FB2 R4  VDD VDD sg13_lv_pmos w=1u   l=0.13u           $ as XM31

* ==============================================================================
* Comparator strobe
* ==============================================================================

* STROBE = NOR(P1, RST). It rises only after the phase-1 top plates have
* opened, and it is held low while RST clears the integrators. The
* comparators then stay in reset, because their inputs are shorted together
* and a StrongARM strobed on an exact tie in simulation regenerates from the
* metastable point every clock.
XM70 STROBE P1  VSS VSS sg13_lv_nmos w=1u l=0.13u          $ two comparators, about 60 fF
XM72 STROBE RST VSS VSS sg13_lv_nmos w=1u l=0.13u          $ as XM70
XM71 SN3    RST VDD VDD sg13_lv_pmos w=4u l=0.13u          $ series pair, twice the width of a single PMOS
XM73 STROBE P1  SN3 VDD sg13_lv_pmos w=4u l=0.13u          $ P1 switches last, so next to STROBE

* ==============================================================================
* Estimated wire loads
* ==============================================================================

* Every internal net carries about 20 um of wire, as it would once drawn. A
* floating stack node without it made the Newton iterate run away a few
* tenths of a nanosecond after a CLK edge.
Cw_ckb  CKB  VSS 2f
Cw_ck   CK   VSS 2f
Cw_s1   S1   VSS 2f
Cw_n1   N1   VSS 2f
Cw_a1   A1   VSS 2f
Cw_b1   B1   VSS 2f
Cw_l1a  L1A  VSS 2f
Cw_r1   R1   VSS 2f
Cw_d1a  D1A  VSS 2f
Cw_d1b  D1B  VSS 2f
Cw_l2a  L2A  VSS 2f
Cw_r2   R2   VSS 2f
Cw_fb1  FB1  VSS 2f
Cw_s2   S2   VSS 2f
Cw_n2   N2   VSS 2f
Cw_a2   A2   VSS 2f
Cw_b2   B2   VSS 2f
Cw_l3a  L3A  VSS 2f
Cw_r3   R3   VSS 2f
Cw_d2a  D2A  VSS 2f
Cw_d2b  D2B  VSS 2f
Cw_l4a  L4A  VSS 2f
Cw_r4   R4   VSS 2f
Cw_fb2  FB2  VSS 2f
Cw_sn3  SN3  VSS 2f

.ends fc_clockgen
