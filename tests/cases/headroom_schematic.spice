* schematic of the first OTA above, its input pair drawn as two halves
.subckt fc_ota1 INP INN OUTP OUTN CMFB VBN VBP VBPC VBNC VDD VSS
XMIP1A  DIN   INP  TAIL  VSS sg13_lv_nmos w=90u   l=1u ng=9    $ half
XMIP1B  DIN   INP  TAIL  VSS sg13_lv_nmos w=90u   l=1u ng=9    $ half
XMCP1   OUTP  VBPC FOLDP VDD sg13_lv_pmos w=768u  l=1u ng=96
XRFP1   VDD   SRCP VDD   rppd w=6u l=8u
.ends fc_ota1
