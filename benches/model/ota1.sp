firstcascade OTA1 loop and noise for the model
* ------------------------------------------------------------------------------
* ota1.sp    OTA1 figures at the bias of one mode
* ------------------------------------------------------------------------------

* Integrator 1 is held in P2 with DP asserted, as in noise_h, for the loop
* gain and the feedback factor. An open-loop copy with the integrating-phase
* load gives the input-referred noise, and three copies of the network give
* Cs1 and its top-plate parasitic.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param modeh = 1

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
VMODE vmode 0     {vdd*modeh}
RMODE vmode modeh 1k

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

XOTA sump sumn xp xn cmfb vbn vbp vbpc vbnc vdd 0 fc_ota1
VPRP xp outp dc 0 ac 1
VPRN xn outn dc 0 ac -1
IPRP 0  xp   dc 0 ac 0
IPRN 0  xn   dc 0 ac 0

* The extracted integrator's wiring between OTA1 and its network, as in
* noise_h, and the V1 wire of fc_modulator.
CWSP sump 0 10f
CWSN sumn 0 10f
CWOP outp 0 32f
CWON outn 0 32f

* DC operating point as after reset. The inductors are shorts at DC and
* open at the frequencies measured.
LDCP outp sumn 1e12
LDCN outn sump 1e12
ECM1 cm1  vbn  outp vcm 0.5
ECM2 cm2  cm1  outn vcm 0.5
LCM  cm2  cmfb 1e12

* ==============================================================================
* Open-loop copy for the input noise
* ==============================================================================

VNS  ns   0   dc 0 ac 1
ENP  nsp  0   ns 0  0.5
ENN  nsn  0   ns 0 -0.5
CNP  nsp  inp0 1
CNN  nsn  inn0 1

XOTN inp0 inn0 op0 on0 cmf0 vbn vbp vbpc vbnc vdd 0 fc_ota1
LN0P op0 inn0 1e12
LN0N on0 inp0 1e12
EC01 c01 vbn op0 vcm 0.5
EC02 c02 c01 on0 vcm 0.5
LC0  c02 cmf0 1e12

XCLP op0 vcm cap_cmim w=63.22u l=63.22u
XCLN on0 vcm cap_cmim w=63.22u l=63.22u

* ==============================================================================
* Cs1 and its top-plate parasitic
* ==============================================================================

.include $ROOT/benches/top_plate.inc

.nodeset v(outp)=0.6 v(outn)=0.6 v(sump)=0.6 v(sumn)=0.6 v(cmfb)=0.45
.nodeset v(op0)=0.6 v(on0)=0.6 v(inp0)=0.6 v(inn0)=0.6 v(cmf0)=0.45

.control

* ==============================================================================
* Feedback factor and loop gain
* ==============================================================================

ac dec 20 1k 1g
let betav = mag((v(sumn) - v(sump))/(v(outp) - v(outn)))
meas ac beta find betav at=100e3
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
let beta_value = ac1.beta
echo "beta = $&beta_value" > ota1_figures.txt
echo "loop_ugf_hz = $&loop_ugf_hz" >> ota1_figures.txt
let loop_re = real(tdm)
let loop_im = imag(tdm)
set numdgt=10
set wr_singlescale
unset wr_vecnames
wrdata ota1_loop.txt loop_re loop_im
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
echo "cs1_f = $&cs1" >> ota1_figures.txt
echo "ctop_f = $&ctop" >> ota1_figures.txt
alter vtap ac = 0
alter vtbp ac = 0
alter vtcn ac = 0
alter vns ac = 1

* ==============================================================================
* Input-referred noise
* ==============================================================================

noise v(op0, on0) vns dec 20 0.1 1g
setplot previous
set numdgt=10
unset wr_vecnames
wrdata ota1_noise.txt inoise_spectrum

rusage all
.endc

.end
