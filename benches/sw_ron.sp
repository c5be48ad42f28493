firstcascade mid-rail switch on-resistance at 0.6 V
* ------------------------------------------------------------------------------
* sw_ron.sp    on-resistance of the networks' mid-rail switches
* ------------------------------------------------------------------------------

* Both networks are measured in place, so the figures follow whatever netlist
* of fc_sc1 and fc_sc2 is simulated. Every phase is held closed at once, which
* gives each internal plate a DC path. A switch's resistance is the voltage
* across it over the current of the one bench source that feeds its path.

.param vhi  = 0.61
.param vmid = 0.6
.param vcmf = 0.4
.csparam vddc = {vdd}

* ==============================================================================
* Supply and common lines
* ==============================================================================

Vdd    vdd_src 0 {vdd}
Rdd    vdd_src vdd 50

Vcm    cm_src 0 {vmid}
Rcm    cm_src vcm 100
Vout   out_src 0 {vmid}
Rout   out_src out 100
Vcmfb  cmfb_src 0 {vcmf}
Rcmfb  cmfb_src cmfb 100
Vvbn   vbn_src 0 {vcmf}
Rvbn   vbn_src vbn 100

* phases, all closed, RST open
Vph    ph_src 0 {vdd}
Rph    ph_src ph 100
Vphb   phb_src 0 0
Rphb   phb_src phb 100
Vp2    p2_src 0 {vdd}
Rp2    p2_src p2 100
Vp2b   p2b_src 0 0
Rp2b   p2b_src p2b 100
Vrst   rst_src 0 0
Rrst   rst_src rst 100
Voff   off_src 0 0
Roff   off_src off 100
Von    on_src 0 {vdd}
Ron    on_src on 100

* ==============================================================================
* Stage-1 network
* ==============================================================================

* DP closed ties the Cs1 bottom plates to the references, held at mid-rail
Vinp1  inp1_src 0 {vhi}
Rinp1  inp1_src inp1 1k
Vinn1  inn1_src 0 {vhi}
Rinn1  inn1_src inn1 1k
Vrfp1  rfp1_src 0 {vmid}
Rrfp1  rfp1_src rfp1 100
Vrfn1  rfn1_src 0 {vmid}
Rrfn1  rfn1_src rfn1 100
Vsmp1  smp1_src 0 {vhi}
Rsmp1  smp1_src smp1 100
Vsmn1  smn1_src 0 {vhi}
Rsmn1  smn1_src smn1 100

Xsc1   inp1 inn1 rfp1 rfn1 vcm smp1 smn1 out out cmfb vbn
+      ph phb ph phb p2 p2b ph phb on off off on rst vdd 0 fc_sc1

* ==============================================================================
* Stage-2 network
* ==============================================================================

* AP closed ties the C2y bottom plates to the references, held at mid-rail
Vv1p2  v1p2_src 0 {vhi}
Rv1p2  v1p2_src v1p2 1k
Vv1n2  v1n2_src 0 {vhi}
Rv1n2  v1n2_src v1n2 1k
Vrfp2  rfp2_src 0 {vmid}
Rrfp2  rfp2_src rfp2 100
Vrfn2  rfn2_src 0 {vhi}
Rrfn2  rfn2_src rfn2 100
Vsmp2  smp2_src 0 {vhi}
Rsmp2  smp2_src smp2 100
Vsmn2  smn2_src 0 {vhi}
Rsmn2  smn2_src smn2 100

Xsc2   v1p2 v1n2 rfp2 rfn2 vcm smp2 smn2 out out cmfb vbn
+      ph phb ph phb p2 p2b ph phb on off off on off on off on rst vdd 0 fc_sc2

* ==============================================================================
* Analysis
* ==============================================================================

.control
op
if length(v(vcm)) < 1
  echo "sw_ron: no operating point"
  quit 1
end

* stage 1, VINP half: VINP to VREFP, and VCM to SUMN over the top plate
let i_in1  = (v(inp1_src) - v(inp1))/1k
let i_top1 = (v(smn1_src) - v(smn1))/100
let r1_input  = (v(inp1) - v(xsc1.botp))/i_in1
let r1_top_cm = (v(xsc1.topp) - v(vcm))/i_top1
let r1_top_sum = (v(smn1) - v(xsc1.topp))/i_top1

* stage 2, P half: V1N to VCM over C2v's bottom plate, VREFN to VCM over C2y's
let i_v2   = (v(v1n2_src) - v(v1n2))/1k
let i_y2   = (v(rfn2_src) - v(rfn2))/100
let i_top2 = (v(smn2_src) - v(smn2))/100
let r2_input  = (v(v1n2) - v(xsc2.bvp))/i_v2
let r2_bottom_cm = (v(xsc2.bvp) - v(vcm))/i_v2
let r2_dac_cm = (v(xsc2.byp) - v(vcm))/i_y2
let r2_top_cm = (v(xsc2.topp) - v(vcm))/i_top2
let r2_top_sum = (v(smn2) - v(xsc2.topp))/i_top2

* later operating points start new plots, so keep the figures as variables
set r1_input = "$&r1_input"
set r1_top_cm = "$&r1_top_cm"
set r1_top_sum = "$&r1_top_sum"
set r2_input = "$&r2_input"
set r2_bottom_cm = "$&r2_bottom_cm"
set r2_dac_cm = "$&r2_dac_cm"
set r2_top_cm = "$&r2_top_cm"
set r2_top_sum = "$&r2_top_sum"

* reset switches alone on the summing nodes: P2 open, RST closed
alter vp2 dc = 0
alter vp2b dc = $&vddc
alter vrst dc = $&vddc
op
let r1_reset = (v(smn1) - v(out))/((v(smn1_src) - v(smn1))/100)
let r2_reset = (v(smn2) - v(out))/((v(smn2_src) - v(smn2))/100)
set r1_reset = "$&r1_reset"
set r2_reset = "$&r2_reset"

* stage-1 reference switches at their own rails, for the record
alter vrfp1 dc = 0.9
alter vinp1 dc = 0.91
alter vrfn1 dc = 0.3
alter vinn1 dc = 0.31
op
let r1_refp = (v(xsc1.botp) - v(rfp1))/((v(inp1_src) - v(inp1))/1k)
let r1_refn = (v(xsc1.botn) - v(rfn1))/((v(inn1_src) - v(inn1))/1k)

let paths = vector(10)
let paths[0] = $r1_input
let paths[1] = $r1_top_cm
let paths[2] = $r1_top_sum
let paths[3] = $r1_reset
let paths[4] = $r2_input
let paths[5] = $r2_bottom_cm
let paths[6] = $r2_dac_cm
let paths[7] = $r2_top_cm
let paths[8] = $r2_top_sum
let paths[9] = $r2_reset
let ron_max = vecmax(paths)
let ron_min = vecmin(paths)
if ron_min <= 0
  echo "sw_ron: a switch path carried no current"
  quit 1
end

echo "ron_ohm_sc1_input = $r1_input"
echo "ron_ohm_sc1_top_cm = $r1_top_cm"
echo "ron_ohm_sc1_top_sum = $r1_top_sum"
echo "ron_ohm_sc1_reset = $r1_reset"
echo "ron_ohm_sc2_input = $r2_input"
echo "ron_ohm_sc2_bottom_cm = $r2_bottom_cm"
echo "ron_ohm_sc2_dac_cm = $r2_dac_cm"
echo "ron_ohm_sc2_top_cm = $r2_top_cm"
echo "ron_ohm_sc2_top_sum = $r2_top_sum"
echo "ron_ohm_sc2_reset = $r2_reset"
echo "ron_max_ohm = $&ron_max"
echo "ron_ref_ohm_sc1_refp = $&r1_refp"
echo "ron_ref_ohm_sc1_refn = $&r1_refn"
.endc

.end
