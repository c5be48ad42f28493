firstcascade integrator slewing for the model
* ------------------------------------------------------------------------------
* slew.sp    both integrators held in P2 through a reference step
* ------------------------------------------------------------------------------

* Both integrators sit in P2 with their DAC switches closed. RST releases
* them, and then the references swap, which moves the Cs1 bottom plates by
* 0.6 V a side and the C2y and C2f bottom plates of stage 2 by 0.6 V a side
* in the same direction. Each output kicks the wrong way and slews back.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/fc_integrator2.spice

.param modeh   = 1
.param trel    = 3n
.param tstep   = 10n
* The record runs 400 ns in mode H, because with Cs1 = 6 pF stage 1 still
* moved by 0.5 % of its travel 250 ns after the step at ss, and the slew
* fit needs the final value.
.param tstop   = {tstep + 400n + (1 - modeh)*3.75u}
.param maxstep = {1n + (1 - modeh)*15n}
.csparam tstep   = {tstep}
.csparam tstop   = {tstop}
.csparam maxstep = {maxstep}

* ==============================================================================
* Supplies, references and bias
* ==============================================================================

VDDS  vdds  0     {vdd}
RVDD  vdds  vdd   50
CVDD  vdd   0     1n
VCMS  vcms  0     0.6
RVCM  vcms  vcm   100
VRPS  vrps  0     pwl(0 0.9 {tstep} 0.9 {tstep + 1n} 0.3)
RVRP  vrps  vrefp 100
VRNS  vrns  0     pwl(0 0.3 {tstep} 0.3 {tstep + 1n} 0.9)
RVRN  vrns  vrefn 100
VMODE vmode 0     {vdd*modeh}
RMODE vmode modeh 1k

IREF  vdd   iref  5u
RIREF vdd   iref  10meg

XBIAS iref modeh vbn vbp vbpc vbnc vdd 0 fc_bias

* ==============================================================================
* Phases held in P2, Y1 = +1 and Y2 = -1
* ==============================================================================

VHI  hi   0 {vdd}
VLO  lo   0 0
RP1  lo   p1   1k
RP1B hi   p1b  1k
RP1D lo   p1d  1k
RP1E hi   p1db 1k
RP2  hi   p2   1k
RP2B lo   p2b  1k
RP2D hi   p2d  1k
RP2E lo   p2db 1k
RDP  hi   dp   1k
RDPB lo   dpb  1k
RDN  lo   dn   1k
RDNB hi   dnb  1k
RAP  hi   ap   1k
RAPB lo   apb  1k
RAN  lo   an   1k
RANB hi   anb  1k
RFP  lo   fp   1k
RFPB hi   fpb  1k
RFN  hi   fn   1k
RFNB lo   fnb  1k
RVIP vcm  vinp 1k
RVIN vcm  vinn 1k

VRST rst_src 0 pwl(0 {vdd} {trel} {vdd} {trel + 1n} 0)
RRST rst_src rst 1k

* ==============================================================================
* Both integrators
* ==============================================================================

Xint1  vinp vinn vrefp vrefn vcm v1p v1n vbn vbp vbpc vbnc
+      p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst vdd 0 fc_integrator1
Xint2  v1p v1n vrefp vrefn vcm v2p v2n vbn vbp vbpc vbnc
+      p1 p1b p1d p1db p2 p2b p2d p2db ap apb an anb fp fpb fn fnb rst vdd 0 fc_integrator2

* wire loads and comparator inputs of fc_modulator
Cw_v1p v1p 0 20f
Cw_v1n v1n 0 20f
Cw_v2p v2p 0 8f
Cw_v2n v2n 0 8f
Xcmp1  v1p v1n hi lo q1 q1b vdd 0 fc_comparator
Xcmp2  v2p v2n hi lo q2 q2b vdd 0 fc_comparator

* ==============================================================================
* Analysis
* ==============================================================================

.options rshunt=1e12

* The CMFB lines float at DC. They start at VBN, read from a first 2 ns run,
* as in sc2_ratio.
.param vbn_start = 0.45
.ic v(xint1.cmfb)={vbn_start} v(xint2.cmfb)={vbn_start}

.control
tran 1n 2n
let vbn_op = v(vbn)[0]
if vbn_op < 0.1 or vbn_op > 0.9
  echo "slew: VBN of $&vbn_op V in the first run"
  quit 1
end
alterparam vbn_start = $&vbn_op
reset

save v1p v1n v2p v2n
tran 0.5n $&tstop 0 $&maxstep
let tend = time[length(time) - 1]
if tend < 0.999*tstop
  echo "slew: transient stopped at $&tend s"
  quit 1
end
let vod1 = v(v1p) - v(v1n)
let vod2 = v(v2p) - v(v2n)
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata slew_step.txt vod1 vod2
rusage all
.endc

.end
