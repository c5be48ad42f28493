firstcascade comparator offsets for the model
* ------------------------------------------------------------------------------
* comparators.sp    offsets of both comparators by successive approximation
* ------------------------------------------------------------------------------

* Each comparator has its own input, which starts at zero and moves after
* every decision by a step that halves from one strobe to the next, down
* when Q is set and up when it is not. After nbits strobes the input lies
* within the last step of the offset. Each instance draws its own mismatch
* in a sample, as the stage-1 and stage-2 comparators do.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param tper  = 50n
.param vcm   = 0.6
.param first = 32m
.param nbits = 14
.param twin  = 10n
.param tend  = {(nbits + 0.5)*tper}
.param thr   = {vdd/2}
.param cstep = 1n
.csparam tend = {tend}
.csparam tper = {tper}

* ==============================================================================
* Supply and strobe
* ==============================================================================

VSUP vdds 0 {vdd}
RSUP vdds vdd 50

* strobe through the output resistance of a clock driver, high from tper/2
VSTB stbs 0 pulse(0 {vdd} {tper/2} 1n 1n {tper/2 - 1n} {tper})
RSTB stbs strobe 200

* The step window opens 10 ns after each strobe edge, once Q has settled.
VWIN win 0 pulse(0 1 {tper/2 + 10n} 0.1n 0.1n {twin} {tper})
RWIN win 0 1meg

* ==============================================================================
* Successive-approximation inputs
* ==============================================================================

* A window of twin at this current moves the cstep capacitor by the step of
* strobe k, first/2^k.
.func stepsize(t) {first*pow(0.5, floor((t - tper/2)/tper))*cstep/twin}

Cac1 acc1 0 {cstep}
Rac1 acc1 0 1e12
Bac1 0 acc1 I = v(win)*(v(q1) > thr ? -1 : 1)*stepsize(time)
EIP1 ip1s mid acc1 0  0.5
EIN1 in1s mid acc1 0 -0.5
RIP1 ip1s inp1 1k
RIN1 in1s inn1 1k

Cac2 acc2 0 {cstep}
Rac2 acc2 0 1e12
Bac2 0 acc2 I = v(win)*(v(q2) > thr ? -1 : 1)*stepsize(time)
EIP2 ip2s mid acc2 0  0.5
EIN2 in2s mid acc2 0 -0.5
RIP2 ip2s inp2 1k
RIN2 in2s inn2 1k

VMID mid 0 {vcm}

* ==============================================================================
* Comparators and their loads
* ==============================================================================

XCMP1 inp1 inn1 strobe 0 q1 q1b vdd 0 fc_comparator
XDA1  q1 0 spa1 spba1 sna1 snba1 vdd 0 fc_dacdrive
XDB1  q1 0 spb1 spbb1 snb1 snbb1 vdd 0 fc_dacdrive
CQ1   q1  0 20f
CQB1  q1b 0 20f

XCMP2 inp2 inn2 strobe 0 q2 q2b vdd 0 fc_comparator
XDA2  q2 0 spa2 spba2 sna2 snba2 vdd 0 fc_dacdrive
CQ2   q2  0 20f
CQB2  q2b 0 20f

* ==============================================================================
* Analysis
* ==============================================================================

.option abstol=1e-11 gminsteps=0

.control
save acc1 acc2 q1 q2
tran 0.1n $&tend 0 1n
let tlast = time[length(time) - 1]
if tlast < 0.999*tend
  echo "comparators: transient stopped at $&tlast s"
  quit 1
end
set numdgt=12
set wr_singlescale
set wr_vecnames
let offset1 = v(acc1)
let offset2 = v(acc2)
let decision1 = v(q1)
let decision2 = v(q2)
wrdata comparators.txt offset1 offset2 decision1 decision2
rusage all
.endc

.end
