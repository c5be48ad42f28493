* ------------------------------------------------------------------------------
* fc_bias.spice    bias mirror for both OTAs
* ------------------------------------------------------------------------------

* Every branch mirrors the reference diode XMR. Mode L switches fifteen more
* copies in beside it, so every branch and every OTA current falls to 1/16
* with no other switch. The branches hang from the IREF pin alone and form no
* loop, so there is no zero-current state to start from.
*
* This kit's NMOS output conductance is high in weak inversion, where mode L
* runs, so every NMOS mirror device sits under a cascode that holds its Vds
* at the reference's. The reference and its legs use self-cascodes with their
* gates on IREF, and the mode L copies bring their own cascodes so that the
* cascode current density is the same in both modes.
*
* The cascode gates come from low-voltage cascode stacks (a cascode replica
* diode on a device held in triode) rather than an rppd level shift. A resistor
* drop would follow the current down to 1/16 in mode L and leave the folding
* sources in triode there, while the stack keeps the source devices the same
* small step out of triode in both modes and tracks process and temperature.
* The PMOS replicas carry the OTA's degeneration resistors at their own
* current density, over an n-well at VDD as in the OTAs.

.subckt fc_bias IREF MODE_H VBN VBP VBPC VBNC VDD VSS

* ==============================================================================
* Mode select
* ==============================================================================

XMIP  MODE_L MODE_H VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u      $ static inverter, minimum
XMIN  MODE_L MODE_H VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u      $ as XMIP

* ==============================================================================
* Reference diode
* ==============================================================================

XMRC  IREF   IREF   NREF VSS sg13_lv_nmos w=20u   l=1u         $ self-cascode, wide so XMR keeps about 0.1 V
XMR   NREF   IREF   VSS  VSS sg13_lv_nmos w=2.5u  l=4u         $ 5 uA at the 2 uA/um of the OTA sinks

* mode L leg, fifteen copies of the pair above behind a switch
XMRS  IREF   MODE_L LEGS VSS sg13_lv_nmos w=4u    l=0.5u       $ switch, a few mV at 5 uA
XMRLC LEGS   IREF   LEGL VSS sg13_lv_nmos w=300u  l=1u ng=15   $ fifteen XMRC
XMRL  LEGL   IREF   VSS  VSS sg13_lv_nmos w=37.5u l=4u ng=15   $ fifteen XMR

* ==============================================================================
* VBP branch, 5 uA
* ==============================================================================

XMNPC VBP    IREF   NNP  VSS sg13_lv_nmos w=20u   l=1u         $ leg cascode, as XMRC
XMNP  NNP    IREF   VSS  VSS sg13_lv_nmos w=2.5u  l=4u         $ one reference width
XRP1  VDD    SP1    VDD      rppd         w=1u    l=19.2u      $ 12/5 of the OTA resistor, 25 mV
XMP1  PBP    VBP    SP1  VDD sg13_lv_pmos w=80u   l=2u ng=8    $ folding source replica, 5/14.4 of a unit
XMP1C VBP    VBPC   PBP  VDD sg13_lv_pmos w=76.2u l=1u ng=8    $ cascode replica, 5/8.4 of a unit

* ==============================================================================
* VBN branch, 5 uA
* ==============================================================================

XRP2  VDD    SP2    VDD      rppd         w=1u    l=19.2u      $ as XRP1
XMP2  PBN    VBP    SP2  VDD sg13_lv_pmos w=80u   l=2u ng=8    $ as XMP1
XMP2C VBN    VBPC   PBN  VDD sg13_lv_pmos w=76.2u l=1u ng=8    $ as XMP1C
XMN2C VBN    VBNC   NBN  VSS sg13_lv_nmos w=13.3u l=2u ng=2    $ NMOS cascode replica, 5/6 of a unit
XMN2  NBN    VBN    VSS  VSS sg13_lv_nmos w=5u    l=4u         $ sink replica, so VBN is a sink's gate at 1 uA/um

* ==============================================================================
* VBPC stack, 2.5 uA
* ==============================================================================

XMNCC VBPC   IREF   NNC3 VSS sg13_lv_nmos w=10u   l=1u         $ leg cascode, half of XMRC
XMNC  NNC3   IREF   VSS  VSS sg13_lv_nmos w=1.25u l=4u         $ half a reference width
XRP3  VDD    SP3    VDD      rppd         w=1u    l=38.4u      $ 12/2.5 of the OTA resistor, 25 mV
XMP3L SPL    VBPC   SP3  VDD sg13_lv_pmos w=1u    l=4u         $ mode L drop, adds what the weak-inversion Vdsat needs
XMP3S SPL    MODE_L SP3  VDD sg13_lv_pmos w=4u    l=0.13u      $ shorts XMP3L in mode H
XMP3T PPC    VBPC   SPL  VDD sg13_lv_pmos w=5u    l=2u ng=2    $ triode, splits the PMOS headroom for the most gain at ss_hot
XMP3D VBPC   VBPC   PPC  VDD sg13_lv_pmos w=38.1u l=1u ng=4    $ cascode replica, 2.5/8.4 of a unit

* ==============================================================================
* VBNC stack, 2.5 uA
* ==============================================================================

XRP4  VDD    SP4    VDD      rppd         w=1u    l=38.4u      $ as XRP3
XMP4  PNC    VBP    SP4  VDD sg13_lv_pmos w=40u   l=2u ng=4    $ half the VBP replica
XMP4C VBNC   VBPC   PNC  VDD sg13_lv_pmos w=38.1u l=1u ng=4    $ as XMP3D
XMN4D VBNC   VBNC   NNC  VSS sg13_lv_nmos w=6.7u  l=2u         $ NMOS cascode replica, 5/12 of a unit
XMN4T NNC    VBNC   VSS  VSS sg13_lv_nmos w=1u    l=4u         $ triode, sets the sink Vds 20 to 40 mV above Vdsat

.ends fc_bias
