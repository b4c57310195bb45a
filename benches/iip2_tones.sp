* ----------------------------------------------------------------------------
* iip2_tones.sp    Whole-circuit two-tone run for the second-order intercept
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

XDUT  rfp rfn loip loin loqp loqn ifp ifn code3 code2 code1 code0 vdd 0  rakora_top

Vdd   vdd  0  {vdd}

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

* two tones at IF offsets of 100 and 250 MHz, -30 dBm each from 100 ohm
.param arf    = 14.14m
.param settle = 40n
.csparam arf_v  = {arf}
.csparam stop_v = {settle + 40n}
Vrp1  rp1  0    sin(0 {arf} 24.10e9 0 0 0)
Vrp2  rfsp rp1  sin(0 {arf} 24.25e9 0 0 0)
Vrn1  rn1  0    sin(0 {arf} 24.10e9 0 0 180)
Vrn2  rfsn rn1  sin(0 {arf} 24.25e9 0 0 180)
Rsp   rfsp rfp  50
Rsn   rfsn rfn  50

XLO   loip loin loqp loqn  lo_drive
XCODE code3 code2 code1 code0  code_pins  code={code}
XIFL  ifp ifn  if_load

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* The 40 ns window holds 25 MHz bins, so every tone and product sits two
* bins or more from the next: tones at 100 and 250 MHz, IM2 at 150, IM3 at 50
* and 400, harmonics at 200 and 500, the sum at 350. A Hann weight cuts the
* leakage of the tones into the IM2 bin while the bias and the IF nodes'
* common mode (about 10 ns) still settle. On the schematic view a
* rectangular 20 ns window read -58 to -80 dBc as it slid over 6 to 30 ns,
* and this window -87 to -111 dBc over 20 to 60 ns.
.save v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.ifmp) v(xdut.ifmn) v(xdut.rfcp) v(xdut.rfcn)

.control
tran 1p $&stop_v 0 1p
linearize v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.ifmp) v(xdut.ifmn) v(xdut.rfcp) v(xdut.rfcn)

let last  = length(time) - 2
let first = last + 1 - 40000
let tone_t = time[first, last]
let hann   = 1 - cos(2*pi*(tone_t - tone_t[0])/40e-9)

* port, at the lower tone
let tone_sig = hann*(v(rfp)[first, last] - v(rfn)[first, last])
let tone_f = 24.10e9
benches/tone_phasor
let rf_v = tone_amp

* collectors
let tone_sig = hann*(v(xdut.rfcp)[first, last] - v(xdut.rfcn)[first, last])
benches/tone_phasor
let col_v = tone_amp
let tone_f = 150e6
benches/tone_phasor
let col_im2_uv = 1e6*tone_amp
let tone_sig = hann*((v(xdut.rfcp)[first, last] + v(xdut.rfcn)[first, last])/2)
benches/tone_phasor
let col_cm_mv = 1e3*tone_amp

* IF nodes, differential and common mode
let tone_sig = hann*(v(xdut.ifmp)[first, last] - v(xdut.ifmn)[first, last])
let tone_f = 100e6
benches/tone_phasor
let ifm_v = tone_amp
let tone_f = 150e6
benches/tone_phasor
let ifm_im2_dbc = db(tone_amp/ifm_v)
let tone_sig = hann*((v(xdut.ifmp)[first, last] + v(xdut.ifmn)[first, last])/2)
benches/tone_phasor
let ifm_cm_dbc = db(tone_amp/ifm_v)

* output
let tone_sig = hann*(v(ifp)[first, last] - v(ifn)[first, last])
let tone_f = 100e6
benches/tone_phasor
let out_v = tone_amp
let tone_f = 150e6
benches/tone_phasor
let im2_dbc = db(tone_amp/out_v)

* each tone's available power from 100 ohm, and the intercept
let tone_dbm = 10*log10(1e3*(2*arf_v)^2/800)
let iip2_dbm = tone_dbm - im2_dbc

* gain of each stage at the lower tone
let gain_db   = db(out_v/rf_v)
let preamp_db = db(col_v/rf_v)
let mixer_db  = db(ifm_v/col_v)
let buffer_db = db(out_v/ifm_v)

echo "tone_dbm = $&tone_dbm"
echo "im2_dbc = $&im2_dbc"
echo "iip2_dbm = $&iip2_dbm"
echo "ifm_im2_dbc = $&ifm_im2_dbc"
echo "ifm_cm_dbc = $&ifm_cm_dbc"
echo "col_im2_uv = $&col_im2_uv"
echo "col_cm_mv = $&col_cm_mv"
echo "gain_db = $&gain_db"
echo "preamp_db = $&preamp_db"
echo "mixer_db = $&mixer_db"
echo "buffer_db = $&buffer_db"
.endc

