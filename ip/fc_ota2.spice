* ------------------------------------------------------------------------------
* fc_ota2.spice    folded-cascode OTA of the second integrator
* ------------------------------------------------------------------------------

* NMOS input pair at VCM, PMOS folding sources and cascodes, NMOS cascodes and
* sinks. CMFB drives the sinks, which carry their nominal current at VBN.
* One unit of each fc_ota1 device: tail 12 uA, folding sources 14.4 uA,
* 8.4 uA in each output branch. The folding sources carry 1.2 times the tail,
* so a fully steered pair still leaves its cascode 2.4 uA.
*
* The tail has no cascode, because the pair at VCM leaves it only 0.3 V at
* ss_hot. Its ratio to the sinks then moves with its Vds, most in mode L, and
* the CMFB takes up the difference. The tail and the sinks run at 1 uA/um,
* so their Vdsat stays clear of the Vds that the tail node and the VBNC stack
* give them.
*
* The PMOS units are wide and the degeneration is 25 mV, because fc_ota1's
* swing at ss_hot and 1.08 V leaves the PMOS pair about 0.31 V.
*
* The folding sources carry most of the branch current, so their noise would
* outweigh the input pair's. Each is degenerated across an rppd resistor,
* which cuts its white and flicker current noise. The resistors lie over an
* n-well tied to VDD, so their body terminal is VDD; on the substrate the body
* would sit 1 V from the resistor, outside the model's range, and the
* operating point fails to converge at ss.

.subckt fc_ota2 INP INN OUTP OUTN CMFB VBN VBP VBPC VBNC VDD VSS

* ==============================================================================
* Tail
* ==============================================================================

XMT1    TAIL  VBN  VSS  VSS sg13_lv_nmos w=12u l=4u ng=2           $ 12 uA at the sink current density

* ==============================================================================
* Input pair
* ==============================================================================

XMIP1   FOLDN INP  TAIL VSS sg13_lv_nmos w=30u l=1u ng=3           $ weak inversion for gm, 30 um2 a unit for flicker
XMIN1   FOLDP INN  TAIL VSS sg13_lv_nmos w=30u l=1u ng=3           $ as XMIP

* ==============================================================================
* Folding sources
* ==============================================================================

XMFP1   FOLDP VBP  SRCP VDD sg13_lv_pmos w=230.4u l=2u ng=16       $ 14.4 uA, 1.2 times the tail, wide for a small Vdsat
XMFN1   FOLDN VBP  SRCN VDD sg13_lv_pmos w=230.4u l=2u ng=16       $ as XMFP
XRFP1   VDD   SRCP VDD  rppd w=1.2u l=8u                           $ 1.7 kohm, 25 mV of degeneration
XRFN1   VDD   SRCN VDD  rppd w=1.2u l=8u                           $ as XRFP

* ==============================================================================
* PMOS cascodes
* ==============================================================================

XMCP1   OUTP  VBPC FOLDP VDD sg13_lv_pmos w=128u l=1u ng=16        $ wide for a small Vdsat at the top of the swing
XMCN1   OUTN  VBPC FOLDN VDD sg13_lv_pmos w=128u l=1u ng=16        $ as XMCP

* ==============================================================================
* NMOS cascodes
* ==============================================================================

XMKP1   OUTP  VBNC SINKP VSS sg13_lv_nmos w=24u l=2u ng=2          $ long for output resistance, wide for Vdsat at the bottom of the swing
XMKN1   OUTN  VBNC SINKN VSS sg13_lv_nmos w=24u l=2u ng=2          $ as XMKP

* ==============================================================================
* Sinks
* ==============================================================================

XMSP1   SINKP CMFB VSS  VSS sg13_lv_nmos w=8.4u l=4u               $ 8.4 uA at 1 uA/um, low gm for noise
XMSN1   SINKN CMFB VSS  VSS sg13_lv_nmos w=8.4u l=4u               $ as XMSP

* ==============================================================================
* Compensation
* ==============================================================================

* In P1 the input capacitors leave the summing nodes, so the loop crosses
* over near the folding nodes' pole. Two capacitors across the outputs, one
* each way round for equal plate parasitics, load the differential loop alone.
XCCP1   OUTP  OUTN  cap_cmim w=6.5u l=6.5u                     $ 63 fF, 0.25 pF of differential load a side with XCCN1
XCCN1   OUTN  OUTP  cap_cmim w=6.5u l=6.5u                     $ as XCCP1

.ends fc_ota2
