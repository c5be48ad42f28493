* ------------------------------------------------------------------------------
* fc_integrator1.spice    first integrator, OTA1 with its network
* ------------------------------------------------------------------------------

.subckt fc_integrator1 VINP VINN VREFP VREFN VCM OUTP OUTN VBN VBP VBPC VBNC
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB RST VDD VSS

Xota   SUMP SUMN OUTP OUTN CMFB VBN VBP VBPC VBNC VDD VSS fc_ota1
Xsc    VINP VINN VREFP VREFN VCM SUMP SUMN OUTP OUTN CMFB VBN
+      P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB RST VDD VSS fc_sc1

* ==============================================================================
* Estimated wire loads
* ==============================================================================

* summing nodes, about 100 um of Metal2 from the array to the input pair
Cw_sump  SUMP VSS 15f
Cw_sumn  SUMN VSS 15f

* outputs, 30 fF of wire plus 16 Ci1 bottom plates of 6.5 fF and two of the
* CMFB holding capacitor at 1.6 fF, all Metal5 to substrate
Cw_outp  OUTP VSS 137f
Cw_outn  OUTN VSS 137f

* common-mode control line to the sink gates
Cw_cmfb  CMFB VSS 10f

.ends fc_integrator1
