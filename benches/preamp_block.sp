Pre-amplifier block testbench
* ----------------------------------------------------------------------------
* preamp_block.sp    Pre-amplifier bias, match, gain and stability
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

Vdd   vdd   0     {vdd}
Bref  vdd   ipre  I=0.44m*(temper+273.15)/300.15    $ PTAT stand-in for the bias block

* ----------------------------------------------------------------------------
* Block
* ----------------------------------------------------------------------------

X1  rfp  rfn  rfcp  rfcn  ipre  vdd  0  preamp

* ----------------------------------------------------------------------------
* Ports
* ----------------------------------------------------------------------------

Vp1  rfp  0  dc 0  ac 0.5       portnum 1  z0 50
Vp2  rfn  0  dc 0  ac 0.5  180  portnum 2  z0 50
Vp3  op3  0  dc 0  ac 0         portnum 3  z0 50
Vp4  op4  0  dc 0  ac 0         portnum 4  z0 50

* The output ports sit behind DC blocks and are cut off for the gain run by
* raising their series resistors.
Cb3  rfcp  ob3  100p
Rs3  ob3   op3  1m
Cb4  rfcn  ob4  100p
Rs4  ob4   op4  1m

* ----------------------------------------------------------------------------
* Mixer load
* ----------------------------------------------------------------------------

Cmp  rfcp  mp  0.5p
Rmp  mp    0   1.5k
Cwp  rfcp  0   40f
Cmn  rfcn  mn  0.5p
Rmn  mn    0   1.5k
Cwn  rfcn  0   40f

.control
set wr_singlescale

* operating point, with the IPRE stand-in counted in the supply current
op
let ic_p      = 1e3 * @q.x1.xq1.qnpn13g2[ic]
let ic_n      = 1e3 * @q.x1.xq2.qnpn13g2[ic]
let ic_ref    = 1e3 * @q.x1.xq0.qnpn13g2[ic]
let i_vdd     = -1e3 * i(vdd)
let v_ipre    = v(ipre)
let vce_dc    = v(rfcp) - v(x1.ep)
let ratio     = ic_p / ic_ref
echo "ic_p_ma = $&ic_p"
echo "ic_n_ma = $&ic_n"
echo "ic_ref_ma = $&ic_ref"
echo "i_vdd_ma = $&i_vdd"
echo "v_ipre = $&v_ipre"
echo "vce_dc = $&vce_dc"
echo "mirror_ratio = $&ratio"

* stability with the mixer load removed
alter rmp = 1e12
alter rmn = 1e12
alter cwp = 1e-21
alter cwn = 1e-21
sp dec 40 1g 100g

* mu of both modes, ports 1 and 2 in, 3 and 4 out
benches/preamp_mu
let mu_dd_min = mu_diff_min
let mu_cc_min = mu_cm_min
let rev_dd = db(dd12)
meas sp sdd12_db find rev_dd at=24.1e9
echo "mu_dd_min = $&mu_dd_min"
echo "mu_cc_min = $&mu_cc_min"
wrdata preamp_mu.txt mu_dd mu_cc

* match and gain with the mixer load
alter rmp = 1.5k
alter rmn = 1.5k
alter cwp = 40f
alter cwn = 40f
alter rs3 = 1e12
alter rs4 = 1e12
ac lin 41 22g 26g
let vin       = v(rfp) - v(rfn)
let s11_db    = db(2 * vin - 1)
let av_db     = db((v(rfcp) - v(rfcn)) / vin)
let s11_worst = vecmax(s11_db)
let av_min    = vecmin(av_db)
let av_max    = vecmax(av_db)
echo "s11_worst_db = $&s11_worst"
echo "gain_band_min_db = $&av_min"
echo "gain_band_max_db = $&av_max"
wrdata preamp_ac.txt s11_db av_db

* spot figures at 24.1 GHz
ac lin 1 24.1g 24.1g
let vin      = v(rfp) - v(rfn)
let av       = mag((v(rfcp) - v(rfcn)) / vin)
let gain     = db(av)
let s11_spot = db(2 * vin - 1)

* Swing is taken from the linear gain at -15 dBm into 100 ohm (79.5 mV peak
* differential at the pins), so it overstates the compressed swing.
let swing    = 0.5 * av * 0.0795
let vce_peak = op1.vce_dc + swing
echo "gain_db = $&gain"
echo "s11_24g_db = $&s11_spot"
echo "swing_side_v = $&swing"
echo "vce_peak_v = $&vce_peak"

.endc

.end
