* Rakora DSB noise figure estimate from .noise and the simulated mixer gain

.include spice/rakora_top.sp
.include trim/typical_code.sp

* ----------------------------------------------------------------------------
* Whole circuit, for the mixer's conversion gain
* ----------------------------------------------------------------------------

XDUT  rfp rfn loip loin loqp loqn ifp ifn code3 code2 code1 code0 vdd 0  rakora_top

Vdd   vdd  0  {vdd}

.param arf = 10m
Vrp   rfsp 0  sin(0 {arf} 24.2e9 0 0 0)
Vrn   rfsn 0  sin(0 {arf} 24.2e9 0 0 180)
Rsp   rfsp rfp  50
Rsn   rfsn rfn  50

.param alo = 0.4472
Vlip  slip 0  sin(0 {alo} 12e9 0 0 0)
Vlin  slin 0  sin(0 {alo} 12e9 0 0 180)
Vlqp  slqp 0  sin(0 {alo} 12e9 0 0 90)
Vlqn  slqn 0  sin(0 {alo} 12e9 0 0 270)
Rlip  slip loip  50
Rlin  slin loin  50
Rlqp  slqp loqp  50
Rlqn  slqn loqn  50

Vc3   sc3  0  {vdd*floor(code/8)}
Vc2   sc2  0  {vdd*(floor(code/4) - 2*floor(code/8))}
Vc1   sc1  0  {vdd*(floor(code/2) - 2*floor(code/4))}
Vc0   sc0  0  {vdd*(code - 2*floor(code/2))}
Rc3   sc3  code3  1k
Rc2   sc2  code2  1k
Rc1   sc1  code1  1k
Rc0   sc0  code0  1k

Rif   ifp  ifn  2k  noisy=0
Cifp  ifp  0    0.3p
Cifn  ifn  0    0.3p

* ----------------------------------------------------------------------------
* Pre-amplifier alone, from 100 ohm, with the running mixer's load
* ----------------------------------------------------------------------------

XPRE  nrp nrn ncp ncn nipre vdd 0  preamp
XBP   nipre nloi nloq nif vdd 0  bias
Vnlo  nloi 0  0.6
Vnlq  nloq 0  0.6
Vnif  nif  0  0.6

Vns   nsp  nsn  dc 0 ac 1
Rnp   nsp  nrp  50
Rnn   nsn  nrn  50
Rnb   nsn  0    1g  noisy=0

* about 1.5 kohm a side behind the coupling cap, as the running mixer
Cml   ncp  nmp  0.49p
Rml   nmp  0    1.5k  noisy=0
Cmr   ncn  nmn  0.49p
Rmr   nmn  0    1.5k  noisy=0

* ----------------------------------------------------------------------------
* IF buffer alone, from the mixer's output resistance
* ----------------------------------------------------------------------------

* The mixer's own noise is taken as the thermal noise of its 2-path source
* resistance, about 1 kohm a side from the IF output pole.
XIFB  nfp nfn nop non niif vdd 0  if_buffer
XBI   nbpre nbloi nbloq niif vdd 0  bias
Vbpr  nbpre 0  0.9
Vblo  nbloi 0  0.6
Vblq  nbloq 0  0.6
Rfp   nfp  0  1k
Rfn   nfn  0  1k
Rof   nop  non  2k  noisy=0
Cop   nop  0    0.3p
Con   non  0    0.3p

* ----------------------------------------------------------------------------
* Poly resistor noise check
* ----------------------------------------------------------------------------

XRCK  nrk  0  0  rppd  w=1u  l=3.6u  b=0
Ick   0    nrk  dc 0 ac 1

.control
let kt4 = 4*1.380649e-23*(27 + 273.15)

* rppd must make thermal noise, or every figure below reads low
op
let rck = v(nrk)/1e-30
noise v(nrk) Ick lin 1 100e6 100e6
let rnoise_ratio = onoise_spectrum[0]^2/(kt4*@xrck.nr1[r])
setplot op1

* pre-amplifier noise factor at 24.1 GHz
noise v(ncp, ncn) Vns lin 1 24.1e9 24.1e9
let s_col   = onoise_spectrum[0]^2
let f_pre   = inoise_spectrum[0]^2/(kt4*100)
setplot op1

* IF chain noise at 200 MHz
noise v(nop, non) Vns lin 1 200e6 200e6
let s_if    = onoise_spectrum[0]^2

* mixer conversion gain, collectors to IF output
save v(ifp) v(ifn) v(xdut.rfcp) v(xdut.rfcn)
tran 1p 6n 0 1p
linearize v(ifp) v(ifn) v(xdut.rfcp) v(xdut.rfcn)
let last  = length(time) - 2
let first = last + 1 - 5000
let tone_t = time[first, last]
let tone_sig = v(xdut.rfcp)[first, last] - v(xdut.rfcn)[first, last]
let tone_f = 24.2e9
benches/tone_phasor
let vcol = tone_amp
let tone_sig = v(ifp)[first, last] - v(ifn)[first, last]
let tone_f = 200e6
benches/tone_phasor
let g_ci = tone_amp/vcol

* DSB: the source noise of both sidebands reaches the IF, as the signal does
let s_col_src = noise1.s_col/noise1.f_pre
let f_dsb     = noise1.f_pre + noise2.s_if/(2*g_ci^2*s_col_src)

let nf_pre_db   = 10*log10(noise1.f_pre)
let nf_dsb_db   = 10*log10(f_dsb)
let mixer_db    = db(g_ci)
let rnoise      = noise0.rnoise_ratio
echo "rppd_noise_ratio = $&rnoise"
echo "nf_pre_db = $&nf_pre_db"
echo "mixer_if_gain_db = $&mixer_db"
echo "nf_dsb_db = $&nf_dsb_db"
.endc

.end
