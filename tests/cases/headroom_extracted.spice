* two OTAs as an extraction writes them, with one continuation line
.subckt fc_ota1 INP INN OUTP OUTN CMFB VBN VBP VBPC VBNC VDD VSS
X1 tail INP din VSS sg13_lv_nmos w=0.00018 ng=18 l=1u
X2 OUTP VBPC foldp VDD sg13_lv_pmos w=0.000768 ng=96
+ l=1u pre_layout=0
X3 srcp VDD VDD rppd l=8u w=6u b=0
X4 OUTN OUTP cap_cmim l=22.4u w=22.4u
Cw0 OUTP VSS 1e-15
.ends fc_ota1
.subckt fc_ota2 INP INN OUTP OUTN CMFB VBN VBP VBPC VBNC VDD VSS
XMA SINKP CMFB VSS VSS sg13_lv_nmos w=7u l=4u
.ends fc_ota2
