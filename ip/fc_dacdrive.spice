* ------------------------------------------------------------------------------
* fc_dacdrive.spice    reference switch select from a decision
* ------------------------------------------------------------------------------

* Each output line carries the gates of two reference transmission gates and
* their wire, about 0.1 pF.

.subckt fc_dacdrive Y P2D SP SPB SN SNB VDD VSS

* decision complement
XM1  YB   Y    VSS  VSS sg13_lv_nmos w=0.5u l=0.13u        $ light input load on the comparator
XM2  YB   Y    VDD  VDD sg13_lv_pmos w=1u   l=0.13u        $ twice XM1

* ==============================================================================
* Positive reference select
* ==============================================================================

* SPB = NAND(P2D, Y)
XM3  SPB  P2D  VDD  VDD sg13_lv_pmos w=3u   l=0.13u        $ 0.1 pF line, below 1 ns at ss_cold
XM4  SPB  Y    VDD  VDD sg13_lv_pmos w=3u   l=0.13u        $ as XM3
XM5  SPB  P2D  NP   VSS sg13_lv_nmos w=3u   l=0.13u        $ stack of two, P2D switches last
XM6  NP   Y    VSS  VSS sg13_lv_nmos w=3u   l=0.13u        $ as XM5

* SP = NOT SPB
XM7  SP   SPB  VSS  VSS sg13_lv_nmos w=1.5u l=0.13u        $ 0.1 pF line, fan-out of four from SPB
XM8  SP   SPB  VDD  VDD sg13_lv_pmos w=3u   l=0.13u        $ twice XM7 for equal edges

* ==============================================================================
* Negative reference select
* ==============================================================================

* SNB = NAND(P2D, YB)
XM9  SNB  P2D  VDD  VDD sg13_lv_pmos w=3u   l=0.13u        $ as XM3
XM10 SNB  YB   VDD  VDD sg13_lv_pmos w=3u   l=0.13u        $ as XM4
XM11 SNB  P2D  NN   VSS sg13_lv_nmos w=3u   l=0.13u        $ as XM5
XM12 NN   YB   VSS  VSS sg13_lv_nmos w=3u   l=0.13u        $ as XM6

* SN = NOT SNB
XM13 SN   SNB  VSS  VSS sg13_lv_nmos w=1.5u l=0.13u        $ as XM7
XM14 SN   SNB  VDD  VDD sg13_lv_pmos w=3u   l=0.13u        $ as XM8

* ==============================================================================
* Estimated wire loads
* ==============================================================================

* every internal net, about 20 um of wire
Cw_yb YB VSS 2f
Cw_np NP VSS 2f
Cw_nn NN VSS 2f

.ends fc_dacdrive
