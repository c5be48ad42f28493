firstcascade mid-rail switch on-resistance from 0.30 to 0.90 V
* ------------------------------------------------------------------------------
* sw_ron.sp    on-resistance of the networks' mid-rail switches
* ------------------------------------------------------------------------------

* Both networks are measured in place, so the figures follow whatever netlist
* of fc_sc1 and fc_sc2 is simulated. Every phase is held closed at once, which
* gives each internal plate a DC path. A switch's resistance is the voltage
* across it over the current of the one bench source that feeds its path.
* The whole network is moved from 0.30 to 0.90 V in 10 mV steps, because a
* transmission gate's resistance peaks between its two devices' ranges and
* not at mid-rail. tools/sw_ron_post.py takes the largest value.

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

* Both rail switches of stage 1 are closed through the sweep, and stage 2
* feeds C2y's path through the rail switch that conducts at the swept
* voltage, the NMOS one below 0.6 V and the PMOS one from 0.6 V up.
Vdp    dp_src 0 {vdd}
Rdp    dp_src dp 100
Vdpb   dpb_src 0 0
Rdpb   dpb_src dpb 100
Vdn    dn_src 0 {vdd}
Rdn    dn_src dn 100
Vdnb   dnb_src 0 0
Rdnb   dnb_src dnb 100
Vap    ap_src 0 {vdd}
Rap    ap_src ap 100
Vapb   apb_src 0 0
Rapb   apb_src apb 100
Van    an_src 0 0
Ran    an_src an 100
Vanb   anb_src 0 {vdd}
Ranb   anb_src anb 100

* ==============================================================================
* Stage-1 network
* ==============================================================================

* DP and DN closed tie the Cs1 bottom plates to the references, held at the
* swept voltage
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
+      ph phb ph phb p2 p2b ph phb dp dpb dn dnb rst vdd 0 fc_sc1

* ==============================================================================
* Stage-2 network
* ==============================================================================

* AP or AN closed ties the C2y bottom plates to the references. One rail
* feeds its path, the other is held at the swept voltage.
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
+      ph phb ph phb p2 p2b ph phb ap apb an anb off on off on rst vdd 0 fc_sc2

* ==============================================================================
* Analysis
* ==============================================================================

.control
let vfrom = 0.30
let vto   = 0.90
let vstep = 0.01
let count = 1 + floor((vto - vfrom)/vstep + 0.5)
echo "volt r1_input r1_top_cm r1_top_sum r1_reset r2_input r2_bottom_cm r2_dac_cm r2_top_cm r2_top_sum r2_reset" > sw_ron_sweep.txt

let index = 0
while index < count
  let vlow  = vfrom + index*vstep
  let vhigh = vlow + 0.01

  * every mid-rail line at vlow, every feeding source 10 mV above it
  alter vcm   dc = $&vlow
  alter vout  dc = $&vlow
  alter vrfp1 dc = $&vlow
  alter vrfn1 dc = $&vlow
  alter vinp1 dc = $&vhigh
  alter vinn1 dc = $&vhigh
  alter vsmp1 dc = $&vhigh
  alter vsmn1 dc = $&vhigh
  alter vv1p2 dc = $&vhigh
  alter vv1n2 dc = $&vhigh
  alter vsmp2 dc = $&vhigh
  alter vsmn2 dc = $&vhigh

  * stage-2 DAC path through VREFN and AP below 0.6 V, VREFP and AN above
  if vlow < 0.5999
    alter vap  dc = $&vddc
    alter vapb dc = 0
    alter van  dc = 0
    alter vanb dc = $&vddc
    alter vrfn2 dc = $&vhigh
    alter vrfp2 dc = $&vlow
    let feed = 0
  else
    alter vap  dc = 0
    alter vapb dc = $&vddc
    alter van  dc = $&vddc
    alter vanb dc = 0
    alter vrfn2 dc = $&vlow
    alter vrfp2 dc = $&vhigh
    let feed = 1
  end

  * P2 closed, RST open
  alter vp2  dc = $&vddc
  alter vp2b dc = 0
  alter vrst dc = 0
  op
  if length(v(vcm)) < 1
    echo "sw_ron: no operating point at $&vlow V"
    quit 1
  end

  * stage 1, VINP half: VINP to VREFP, and VCM to SUMN over the top plate
  let i_in1  = (v(inp1_src) - v(inp1))/1k
  let i_top1 = (v(smn1_src) - v(smn1))/100
  let r1_input   = (v(inp1) - v(xsc1.botp))/i_in1
  let r1_top_cm  = (v(xsc1.topp) - v(vcm))/i_top1
  let r1_top_sum = (v(smn1) - v(xsc1.topp))/i_top1

  * stage 2, P half: V1N to VCM over C2v's bottom plate, a rail to VCM over C2y's
  let i_v2   = (v(v1n2_src) - v(v1n2))/1k
  let i_y2   = (v(rfn2_src) - v(rfn2))/100
  if feed > 0
    let i_y2 = (v(rfp2_src) - v(rfp2))/100
  end
  let i_top2 = (v(smn2_src) - v(smn2))/100
  let r2_input     = (v(v1n2) - v(xsc2.bvp))/i_v2
  let r2_bottom_cm = (v(xsc2.bvp) - v(vcm))/i_v2
  let r2_dac_cm    = (v(xsc2.byp) - v(vcm))/i_y2
  let r2_top_cm    = (v(xsc2.topp) - v(vcm))/i_top2
  let r2_top_sum   = (v(smn2) - v(xsc2.topp))/i_top2

  * Later operating points start new plots, so keep the figures as variables.
  set row = "$&vlow $&r1_input $&r1_top_cm $&r1_top_sum"
  set row2 = "$&r2_input $&r2_bottom_cm $&r2_dac_cm $&r2_top_cm $&r2_top_sum"

  * reset switches alone on the summing nodes: P2 open, RST closed
  alter vp2  dc = 0
  alter vp2b dc = $&vddc
  alter vrst dc = $&vddc
  op
  if length(v(vcm)) < 1
    echo "sw_ron: no operating point with RST at $&vlow V"
    quit 1
  end
  let r1_reset = (v(smn1) - v(out))/((v(smn1_src) - v(smn1))/100)
  let r2_reset = (v(smn2) - v(out))/((v(smn2_src) - v(smn2))/100)
  echo "$row $&r1_reset $row2 $&r2_reset" >> sw_ron_sweep.txt

  let index = index + 1
end

* stage-1 reference switches at their own rails, for the record
alter vdn  dc = 0
alter vdnb dc = $&vddc
alter vp2  dc = $&vddc
alter vp2b dc = 0
alter vrst dc = 0
alter vcm  dc = 0.6
alter vout dc = 0.6
alter vsmp1 dc = 0.61
alter vsmn1 dc = 0.61
alter vrfp1 dc = 0.9
alter vinp1 dc = 0.91
alter vrfn1 dc = 0.3
alter vinn1 dc = 0.31
op
let r1_refp = (v(xsc1.botp) - v(rfp1))/((v(inp1_src) - v(inp1))/1k)
let r1_refn = (v(xsc1.botn) - v(rfn1))/((v(inn1_src) - v(inn1))/1k)
echo "ron_ref_ohm_sc1_refp = $&r1_refp"
echo "ron_ref_ohm_sc1_refn = $&r1_refn"
.endc

.end
