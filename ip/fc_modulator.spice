* ------------------------------------------------------------------------------
* fc_modulator.spice    1-1 cascaded modulator, analog top
* ------------------------------------------------------------------------------

.subckt fc_modulator VINP VINN VREFP VREFN VCM IREF CLK MODE_H RST Y1 Y2 VDD VSS

* ==============================================================================
* Bias and clocks
* ==============================================================================

Xbias     IREF MODE_H VBN VBP VBPC VBNC VDD VSS fc_bias
Xclock    CLK RST P1 P1B P1D P1DB P2 P2B P2D P2DB STROBE VDD VSS fc_clockgen

* ==============================================================================
* Stage 1
* ==============================================================================

Xint1     VINP VINN VREFP VREFN VCM V1P V1N VBN VBP VBPC VBNC
+         P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB RST VDD VSS fc_integrator1
Xcmp1     V1P V1N STROBE RST Y1 Y1B VDD VSS fc_comparator
Xdac1     Y1 P2D DP DPB DN DNB VDD VSS fc_dacdrive

* ==============================================================================
* Stage 2
* ==============================================================================

* One drive for each DAC branch, so that stage 2's select lines add no load
* and no delay to stage 1's.
Xint2     V1P V1N VREFP VREFN VCM V2P V2N VBN VBP VBPC VBNC
+         P1 P1B P1D P1DB P2 P2B P2D P2DB AP APB AN ANB FP FPB FN FNB RST VDD VSS fc_integrator2
Xcmp2     V2P V2N STROBE RST Y2 Y2B VDD VSS fc_comparator
Xdac2y    Y1 P2D AP APB AN ANB VDD VSS fc_dacdrive
Xdac2f    Y2 P2D FP FPB FN FNB VDD VSS fc_dacdrive

* ==============================================================================
* Estimated wire loads
* ==============================================================================

* stage-1 outputs run to stage 2 and the comparator, about 150 um each
Cw_v1p    V1P  VSS 20f
Cw_v1n    V1N  VSS 20f
Cw_v2p    V2P  VSS 8f
Cw_v2n    V2N  VSS 8f

* bias lines shared by both OTAs
Cw_vbn    VBN  VSS 40f
Cw_vbp    VBP  VSS 40f
Cw_vbpc   VBPC VSS 40f
Cw_vbnc   VBNC VSS 40f

* phase lines spanning both integrators
Cw_p1     P1   VSS 40f
Cw_p1b    P1B  VSS 40f
Cw_p1d    P1D  VSS 40f
Cw_p1db   P1DB VSS 40f
Cw_p2     P2   VSS 40f
Cw_p2b    P2B  VSS 40f
Cw_p2d    P2D  VSS 40f
Cw_p2db   P2DB VSS 40f
Cw_strobe STROBE VSS 15f

* decisions and reference selects
Cw_y1     Y1   VSS 15f
Cw_y2     Y2   VSS 15f
Cw_dp     DP   VSS 15f
Cw_dpb    DPB  VSS 15f
Cw_dn     DN   VSS 15f
Cw_dnb    DNB  VSS 15f
Cw_ap     AP   VSS 10f
Cw_apb    APB  VSS 10f
Cw_an     AN   VSS 10f
Cw_anb    ANB  VSS 10f
Cw_fp     FP   VSS 10f
Cw_fpb    FPB  VSS 10f
Cw_fn     FN   VSS 10f
Cw_fnb    FNB  VSS 10f

.ends fc_modulator
