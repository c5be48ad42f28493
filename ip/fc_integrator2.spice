* ------------------------------------------------------------------------------
* fc_integrator2.spice    second integrator, OTA2 with its network
* ------------------------------------------------------------------------------

.subckt fc_integrator2 V1P V1N VREFP VREFN VCM OUTP OUTN VBN VBP VBPC VBNC
+ P1 P1B P1D P1DB P2 P2B P2D P2DB AP APB AN ANB FP FPB FN FNB RST VDD VSS

Xota   SUMP SUMN OUTP OUTN CMFB VBN VBP VBPC VBNC VDD VSS fc_ota2
Xsc    V1P V1N VREFP VREFN VCM SUMP SUMN OUTP OUTN CMFB VBN
+      P1 P1B P1D P1DB P2 P2B P2D P2DB AP APB AN ANB FP FPB FN FNB RST VDD VSS fc_sc2

* ==============================================================================
* Estimated wire loads
* ==============================================================================

* summing nodes, about 50 um of Metal2
Cw_sump  SUMP VSS 8f
Cw_sumn  SUMN VSS 8f

* outputs, 15 fF of wire plus five Ci2 bottom plates and one CMFB holding
* capacitor at 1.6 fF each, Metal5 to substrate
Cw_outp  OUTP VSS 25f
Cw_outn  OUTN VSS 25f

* common-mode control line to the sink gates
Cw_cmfb  CMFB VSS 8f

.ends fc_integrator2
