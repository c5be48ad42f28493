* ------------------------------------------------------------------------------
* fc_ota2.spice    folded-cascode OTA of the second integrator
* ------------------------------------------------------------------------------

* NMOS input pair at VCM, PMOS folding sources and cascodes, NMOS cascodes and
* sinks. CMFB drives the sinks, which carry their nominal current at VBN.
* The tail is cascoded from VBNC, so it sees the sink Vds of the VBN replica
* and keeps its ratio to the sinks in the weak inversion of mode L.
* One unit of each fc_ota1 device: tail 12 uA, 6 uA in each output branch.
* The PMOS units are wide and the degeneration is 25 mV, because fc_ota1's
* swing at ss_hot and 1.08 V leaves the PMOS pair about 0.31 V.
*
* The folding sources carry twice the branch current, so their noise would
* outweigh the input pair's. Each is degenerated across an rppd resistor,
* which cuts its white and flicker current noise. The resistors lie over an
* n-well tied to VDD, so their body terminal is VDD; on the substrate the body
* would sit 1 V from the resistor, outside the model's range, and the
* operating point fails to converge at ss.

.subckt fc_ota2 INP INN OUTP OUTN CMFB VBN VBP VBPC VBNC VDD VSS

* ==============================================================================
* Tail
* ==============================================================================

XMT1    TAILS VBN  VSS  VSS sg13_lv_nmos w=6u  l=4u ng=2           $ 12 uA, the sink current density
XMTC1   TAIL  VBNC TAILS VSS sg13_lv_nmos w=32u l=2u ng=4          $ holds the tail at the sink Vds, so VBN sets it in both modes

* ==============================================================================
* Input pair
* ==============================================================================

XMIP1   FOLDN INP  TAIL VSS sg13_lv_nmos w=30u l=1u ng=3           $ weak inversion for gm, 30 um2 a unit for flicker
XMIN1   FOLDP INN  TAIL VSS sg13_lv_nmos w=30u l=1u ng=3           $ as XMIP

* ==============================================================================
* Folding sources
* ==============================================================================

XMFP1   FOLDP VBP  SRCP VDD sg13_lv_pmos w=192u l=2u ng=16         $ 12 uA, wide for a small Vdsat
XMFN1   FOLDN VBP  SRCN VDD sg13_lv_pmos w=192u l=2u ng=16         $ as XMFP
XRFP1   VDD   SRCP VDD  rppd w=1u l=8u                             $ 2.1 kohm, 25 mV of degeneration
XRFN1   VDD   SRCN VDD  rppd w=1u l=8u                             $ as XRFP

* ==============================================================================
* PMOS cascodes
* ==============================================================================

XMCP1   OUTP  VBPC FOLDP VDD sg13_lv_pmos w=128u l=1u ng=16        $ wide for a small Vdsat at the top of the swing
XMCN1   OUTN  VBPC FOLDN VDD sg13_lv_pmos w=128u l=1u ng=16        $ as XMCP

* ==============================================================================
* NMOS cascodes
* ==============================================================================

XMKP1   OUTP  VBNC SINKP VSS sg13_lv_nmos w=16u l=2u ng=2          $ long for output resistance
XMKN1   OUTN  VBNC SINKN VSS sg13_lv_nmos w=16u l=2u ng=2          $ as XMKP

* ==============================================================================
* Sinks
* ==============================================================================

XMSP1   SINKP CMFB VSS  VSS sg13_lv_nmos w=3u  l=4u                $ 6 uA at low gm for noise
XMSN1   SINKN CMFB VSS  VSS sg13_lv_nmos w=3u  l=4u                $ as XMSP

.ends fc_ota2
