* ------------------------------------------------------------------------------
* fc_integrator1.spice    first integrator, OTA1 with its network
* ------------------------------------------------------------------------------

.subckt fc_integrator1 VINP VINN VREFP VREFN VCM OUTP OUTN VBN VBP VBPC VBNC
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB RST VDD VSS

Xota   SUMP SUMN OUTP OUTN CMFB VBN VBP VBPC VBNC VDD VSS fc_ota1
Xsc    VINP VINN VREFP VREFN VCM SUMP SUMN OUTP OUTN CMFB VBN
+      P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB RST VDD VSS fc_sc1

.ends fc_integrator1
