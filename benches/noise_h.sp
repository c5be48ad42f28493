OTA1 noise and integrating-phase feedback, mode H
* ------------------------------------------------------------------------------
* noise_h.sp    OTA1 input noise, beta and GBW for the noise estimate
* ------------------------------------------------------------------------------

* The deck writes OTA1's differential input-referred noise density to
* noise_psd.txt, the integrating phase's loop gain to noise_loop.txt and
* the transfer from OTA1's input to the top plates of Cs1 to noise_top.txt
* (read by tools/noise_transient.py), and prints beta, GBW, Cs1 and the
* top-plate parasitic Ctop. ngspice has no periodic noise analysis, so the
* in-band noise of the clocked integrator is estimated afterwards from these
* (tools/noise_post.py).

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

* reference current source and its output resistance
IREF  vdd   iref  5u
RIREF vdd   iref  10meg

XBIAS iref modeh vbn vbp vbpc vbnc vdd 0 fc_bias

* ==============================================================================
* Integrator 1 held in P2 with DP asserted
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
RRST lo   rst  1k
RVIP vcm  vinp 1k
RVIN vcm  vinn 1k

XSC1 vinp vinn vrefp vrefn vcm sump sumn outp outn cmfb vbn
+    p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst vdd 0 fc_sc1

* OTA1 with Tian probes at its outputs
XOTA inx sumn xp xn cmfb vbn vbp vbpc vbnc vdd 0 fc_ota1

* source in series with OTA1's input, as in int1_offset, for the transfer
* from OTA1's input to the top plates of Cs1
VNX  inx  sump dc 0 ac 0
VPRP xp outp dc 0 ac 1
VPRN xn outn dc 0 ac -1
IPRP 0  xp   dc 0 ac 0
IPRN 0  xn   dc 0 ac 0

* The wires that join OTA1 to its network lie only in the extracted
* integrator. Its extraction less those of fc_ota1 and fc_sc1 leaves 9 to
* 12 fF on each of these nodes.
CWSP sump 0 10f
CWSN sumn 0 10f
CWOP outp 0 12f
CWON outn 0 12f

* DC operating point. The inductors are shorts at DC and open at the
* frequencies measured, so the summing nodes sit at the output voltages as
* after reset. The CMFB gate sits at VBN plus the output common-mode error,
* which is what the holding capacitors give once refreshed to VCM - VBN.
LDCP outp sumn 1e12
LDCN outn sump 1e12
ECM1 cm1  vbn  outp vcm 0.5
ECM2 cm2  cm1  outn vcm 0.5
LCM  cm2  cmfb 1e12

* ==============================================================================
* OTA1 open loop for its input noise
* ==============================================================================

* The inputs follow a noiseless differential source through large
* capacitors and keep their DC point through inductors from the outputs.
VNS  ns   0   dc 0 ac 1
ENP  nsp  0   ns 0  0.5
ENN  nsn  0   ns 0 -0.5
CNP  nsp  nip 1
CNN  nsn  nin 1
VIIP nip  inp0 0
VIIN nin  inn0 0

XOTN inp0 inn0 op0 on0 cmf0 vbn vbp vbpc vbnc vdd 0 fc_ota1
LN0P op0 inn0 1e12
LN0N on0 inp0 1e12
EC01 c01 vbn op0 vcm 0.5
EC02 c02 c01 on0 vcm 0.5
LC0  c02 cmf0 1e12

* output load as in the integrating phase
XCLP op0 vcm cap_cmim w=63.22u l=63.22u
XCLN on0 vcm cap_cmim w=63.22u l=63.22u

* ==============================================================================
* Cs1 and its top-plate parasitic
* ==============================================================================

.include $ROOT/benches/top_plate.inc

.nodeset v(outp)=0.6 v(outn)=0.6 v(sump)=0.6 v(sumn)=0.6 v(cmfb)=0.45
.nodeset v(op0)=0.6 v(on0)=0.6 v(inp0)=0.6 v(inn0)=0.6 v(cmf0)=0.45

* no .save here, because .noise returns no data under a node list

.control

* ==============================================================================
* Feedback factor, loop bandwidth and OTA input capacitance
* ==============================================================================

* The feedback factor is the capacitive division from the outputs to the
* summing nodes. GBW is taken as the loop-gain crossover over beta, because
* the noise bandwidth of the closed loop is (pi/2) times that crossover.
ac dec 20 1k 1g
let betav = mag((v(sumn) - v(sump))/(v(outp) - v(outn)))
let cinv = abs(imag(i(viip)))/(2*pi*frequency*0.5)*1e15
meas ac beta find betav at=100e3
meas ac cp_ota_ff find cinv at=100e3
let vxd = (v(xp) - v(xn))/2
let ixd = (i(vprp) - i(vprn))/2
alter vprp ac = 0
alter vprn ac = 0
alter iprp ac = 1
alter iprn ac = -1
ac dec 20 1k 1g
let vxd = (v(xp) - v(xn))/2
let ixd = (i(vprp) - i(vprn))/2
let tdm = -1/(1 - 1/(2*(ac1.ixd*vxd - ac1.vxd*ixd) + ac1.vxd + ixd))
let tdm_db = db(tdm)
meas ac loop_ugf_hz when tdm_db=0 fall=1
let gbw = loop_ugf_hz/ac1.beta
echo gbw_hz = $&gbw
let loop_re = real(tdm)
let loop_im = imag(tdm)
set wr_singlescale
wrdata noise_loop.txt loop_re loop_im
unset wr_singlescale

* ==============================================================================
* Top plate of Cs1, one half at a time
* ==============================================================================

alter iprp ac = 0
alter iprn ac = 0
alter vns ac = 0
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
let ctop = (ac3.top_n + c_a - c_b - c_c)/2
let cs1 = (ac3.cs_n + c_c)/2
echo ctop_f = $&ctop
echo cs1_f = $&cs1

* ==============================================================================
* Input-referred noise
* ==============================================================================

alter vtap ac = 0
alter vtbp ac = 0
alter vtcn ac = 0

* ==============================================================================
* Transfer from OTA1's input to the top plates of Cs1 in P2
* ==============================================================================

alter vnx ac = 1
ac dec 20 1k 1g
let top_re = real(v(xsc1.topn) - v(xsc1.topp))
let top_im = imag(v(xsc1.topn) - v(xsc1.topp))
set wr_singlescale
wrdata noise_top.txt top_re top_im
unset wr_singlescale
alter vnx ac = 0

alter vns ac = 1
noise v(op0, on0) vns dec 50 1 1g
setplot previous
wrdata noise_psd.txt inoise_spectrum
let en_1k_nv = inoise_spectrum[150]*1e9
print en_1k_nv

.endc

.end
