firstcascade Cs1 and its top-plate parasitic
* ------------------------------------------------------------------------------
* top_plate.sp    Cs1 and Ctop of fc_sc1 at 1 kHz
* ------------------------------------------------------------------------------

* Run by tools/int1_offset_post.py at the offset bench's corner. The copies
* of the network are those of the noise benches (top_plate.inc).

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ==============================================================================
* Supplies, references and bias
* ==============================================================================

VDDS  vdds  0     {vdd}
RVDD  vdds  vdd   50
VCMS  vcms  0     0.6
RVCM  vcms  vcm   100
VRPS  vrps  0     0.9
RVRP  vrps  vrefp 100
VRNS  vrns  0     0.3
RVRN  vrns  vrefn 100
VMODE vmode 0     {vdd}
RMODE vmode modeh 1k
IREF  vdd   iref  5u
RIREF vdd   iref  10meg

XBIAS iref modeh vbn vbp vbpc vbnc vdd 0 fc_bias

.include $ROOT/benches/top_plate.inc

.control
alter vtan ac = 1
alter vtbn ac = 1
alter vtcp ac = 1
ac lin 1 1k 1k
let c_a = abs(imag(i(vtan)))/(2*pi*1e3)
let c_b = abs(imag(i(vtbn)))/(2*pi*1e3)
let c_c = abs(imag(i(vscn)))/(2*pi*1e3)
let top_n = c_a - c_b - c_c
let cs_n = c_c
alter vtan ac = 0
alter vtbn ac = 0
alter vtcp ac = 0
alter vtap ac = 1
alter vtbp ac = 1
alter vtcn ac = 1
ac lin 1 1k 1k
let c_a = abs(imag(i(vtap)))/(2*pi*1e3)
let c_b = abs(imag(i(vtbp)))/(2*pi*1e3)
let c_c = abs(imag(i(vscp)))/(2*pi*1e3)
let ctop = (ac1.top_n + c_a - c_b - c_c)/2
let cs1 = (ac1.cs_n + c_c)/2
echo "cs1_f = $&cs1" > top_plate.txt
echo "ctop_f = $&ctop" >> top_plate.txt
.endc

.end
