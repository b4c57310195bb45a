* Rakora DSB noise figure estimate from .noise and the simulated mixer gain

.include spice/rakora_top.sp
.include trim/typical_code.sp
.include benches/harness.sp

* ----------------------------------------------------------------------------
* Whole circuit, for the mixer's conversion gain
* ----------------------------------------------------------------------------

XDUT  rfp rfn loip loin loqp loqn ifp ifn code3 code2 code1 code0 vdd 0  rakora_top

Vdd   vdd  0  {vdd}

.param arf = 10m
.csparam arf_v = {arf}
Vrp   rfsp 0  sin(0 {arf} 24.2e9 0 0 0)
Vrn   rfsn 0  sin(0 {arf} 24.2e9 0 0 180)
Rsp   rfsp rfp  50
Rsn   rfsn rfn  50

XLO   loip loin loqp loqn  lo_drive

XCODE code3 code2 code1 code0  code_pins  code={code}

XIFL  ifp ifn  if_load

* small differential current into the IF nodes, for the mixer's resistance
* with the LO running
.param iinj = 2u
Iinj  xdut.ifmn xdut.ifmp  sin(0 {iinj} 400e6)
.csparam iinj_a = {iinj}

* ----------------------------------------------------------------------------
* Pre-amplifier alone, from 100 ohm, with the running mixer's load
* ----------------------------------------------------------------------------

XPRE  nrp nrn ncp ncn nipre vdd 0  preamp
XBP   nipre nloi nloq nif ndac vdd 0  bias
Vnlo  nloi 0  0.6
Vnlq  nloq 0  0.6
Vnif  nif  0  0.6
Vndc  ndac 0  0.6

Vns   nsp  nsn  dc 0 ac 1
Rnp   nsp  nrp  50  noisy=0
Rnn   nsn  nrn  50  noisy=0
Rnb   nsn  0    1g  noisy=0

* the running mixer core's load at the collectors, as the pre-amplifier's
* bench measures it at tt
Rml   ncp  0    225   noisy=0
Cml   ncp  0    62f
Rmr   ncn  0    225   noisy=0
Cmr   ncn  0    62f

* ----------------------------------------------------------------------------
* IF buffer alone, from the mixer's output resistance
* ----------------------------------------------------------------------------

* The mixer's own noise is the thermal noise of its output resistance,
* simulated on the whole circuit below; Rfp and Rfn take that value before
* the IF chain's .noise, which keeps the buffer's own noise.
XIFB  nfp nfn nop non niif vdd 0  if_buffer
XBI   nbpre nbloi nbloq niif nbdac vdd 0  bias
Vbpr  nbpre 0  0.9
Vblo  nbloi 0  0.6
Vblq  nbloq 0  0.6
Vbdc  nbdac 0  0.6
Rfp   nfp  0  1k
Rfn   nfn  0  1k
XIFN  nop non  if_load

* thermal voltage at the corner's temperature
BUT   ut   0  v = 1.380649e-23*(temper + 273.15)/1.602176634e-19

* ----------------------------------------------------------------------------
* Poly resistor noise check
* ----------------------------------------------------------------------------

XRCK  nrk  0  0  rppd  w=1u  l=3.6u  b=0
Ick   0    nrk  dc 1u ac 1

.control

* rppd must make thermal noise at the corner's temperature, or every figure
* below reads low
op
let kt4_chip = 4*1.602176634e-19*v(ut)
let rck = v(nrk)/1u
set kt4_chip = $&kt4_chip
set rck = $&rck
noise v(nrk) Ick lin 1 100e6 100e6
let rnoise_ratio = onoise_spectrum^2/($kt4_chip*$rck)
set rnoise_ratio = $&rnoise_ratio

* pre-amplifier noise factor at 24.1 GHz
* The source resistors are noiseless here and the source noise is added at
* 290 K, as the noise figure defines it, whatever the corner's temperature.
let kt4_ref = 4*1.380649e-23*290
set kt4_ref = $&kt4_ref
noise v(ncp, ncn) Vns lin 1 24.1e9 24.1e9
let f_pre   = 1 + inoise_spectrum^2/($kt4_ref*100)
set f_pre = $&f_pre

* mixer conversion gain, collectors to IF output
save v(ifp) v(ifn) v(xdut.rfcp) v(xdut.rfcn) v(xdut.ifmp) v(xdut.ifmn)
tran 1p 6n 0 1p
linearize v(ifp) v(ifn) v(xdut.rfcp) v(xdut.rfcn) v(xdut.ifmp) v(xdut.ifmn)
let last  = length(time) - 2
let first = last + 1 - 5000
let tone_t = time[first, last]
let tone_sig = v(xdut.rfcp)[first, last] - v(xdut.rfcn)[first, last]
let tone_f = 24.2e9
benches/tone_phasor
let vcol = tone_amp

* source noise at the collectors through the running circuit's own gain, from
* the differential source voltage 2 arf behind 100 ohm
let col_gain = vcol/(2*arf_v)
let s_col_src = col_gain^2*$kt4_ref*100
set s_col_src = $&s_col_src
let tone_sig = v(ifp)[first, last] - v(ifn)[first, last]
let tone_f = 200e6
benches/tone_phasor
let g_ci = tone_amp/vcol

* mixer output resistance, the real part of the IF nodes' admittance at
* 400 MHz, which the window holds twice; the injected sine is -j iinj
let tone_sig = v(xdut.ifmp)[first, last] - v(xdut.ifmn)[first, last]
let tone_f = 400e6
benches/tone_phasor
let inj_amp = iinj_a
let g_diff = inj_amp*tone_im/(-(tone_re^2 + tone_im^2))
let mixer_rout_ohm = 1/(2*g_diff)
set g_ci = $&g_ci
set mixer_rout_ohm = $&mixer_rout_ohm

* IF chain noise at 200 MHz, from the mixer's simulated resistance
alter rfp = $mixer_rout_ohm
alter rfn = $mixer_rout_ohm
noise v(nop, non) Vns lin 1 200e6 200e6
let s_if = onoise_spectrum^2
set s_if = $&s_if

* DSB: the source noise of both sidebands reaches the IF, as the signal does
let f_dsb = $f_pre + $s_if/(2*$g_ci^2*$s_col_src)

let rppd_noise_ratio = $rnoise_ratio
let nf_pre_db        = 10*log10($f_pre)
let mixer_if_gain_db = db($g_ci)
let mixer_rout_ohm   = $mixer_rout_ohm
let nf_dsb_db        = 10*log10(f_dsb)
echo "rppd_noise_ratio = $&rppd_noise_ratio"
echo "nf_pre_db = $&nf_pre_db"
echo "mixer_if_gain_db = $&mixer_if_gain_db"
echo "mixer_rout_ohm = $&mixer_rout_ohm"
echo "nf_dsb_db = $&nf_dsb_db"
.endc

.end
