Pre-amplifier block testbench, drawn mixer core as the load
* ----------------------------------------------------------------------------
* preamp_block.sp    Pre-amplifier bias, match, gain and stability
* ----------------------------------------------------------------------------

.include benches/harness.sp

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

Vdd   vdd   0     {vdd}
Vddp  vdd   vddp  0                                 $ pre-amplifier current, reference included
Bref  vddp  ipre  I=0.44m*(temper+273.15)/300.15    $ PTAT stand-in for the bias block
Bmu   vdd   imu   I=0.44m*(temper+273.15)/300.15    $ as Bref, for the two-port copy
Bloi  vdd   iloi  I=150u*(temper+273.15)/300.15     $ as Bref, LO buffer tails
Bloq  vdd   iloq  I=150u*(temper+273.15)/300.15     $ as Bloi

* ----------------------------------------------------------------------------
* Pre-amplifier into the mixer core
* ----------------------------------------------------------------------------

X1    rfp   rfn   rfcp  rfcn  ipre  vddp 0  preamp

* RF, one tone on the 200 MHz grid of a 5 ns window, from 100 ohm
.param arf = 5m
Vrp   rfsp  0     dc 0  ac 0.5      sin(0 {arf} 24.2e9 0 0 0)
Vrn   rfsn  0     dc 0  ac 0.5 180  sin(0 {arf} 24.2e9 0 0 180)
Rsp   rfsp  rfp   50
Rsn   rfsn  rfn   50

* differential test current into the collectors
* The ac part runs alone in the tank run. The two tones run beside the RF
* tone with the LO on, and neither they nor the RF tone has its image about
* 2LO (48 GHz less the tone) in the set.
Iz    rfcn  rfcp  dc 0  ac 0
Iz1   rfcn  rfcp  sin(0 0.1m 22.6e9 0 0 0)
Iz2   rfcn  rfcp  sin(0 0.1m 25.8e9 0 0 0)

* The core is the real cell, so signoff supplies its extraction. The LO
* buffers are the real blocks. The bias, the gate bias DAC and the IF buffer
* are stand-ins.
XMIX  mcp   mcn   lobip lobin lobqp lobqn vg ifmp ifmn 0  mixer_core
Vmp   rfcp  mcp   0                                  $ core input current
Vmn   rfcn  mcn   0
XLOI  loip  loin  lobip lobin iloi  vdd  0  lo_buffer
XLOQ  loqp  loqn  lobqp lobqn iloq  vdd  0  lo_buffer

* LO, 0 dBm per differential phase from 100 ohm
XLO   loip  loin  loqp  loqn  lo_drive

* gate bias DAC
.param code = 8
XVG   vg    gate_bias_replica  code={code}

* IF buffer gates
Cifp  ifmp  0     0.4p
Cifn  ifmn  0     0.4p

* ----------------------------------------------------------------------------
* Pre-amplifier alone, four 50 ohm ports
* ----------------------------------------------------------------------------

X2    prp   prn   pcp   pcn   imu   vdd  0  preamp

Vp1   prp   0     dc 0  ac 0  portnum 1  z0 50
Vp2   prn   0     dc 0  ac 0  portnum 2  z0 50
Cb3   pcp   pb3   100p
Vp3   pb3   0     dc 0  ac 0  portnum 3  z0 50
Cb4   pcn   pb4   100p
Vp4   pb4   0     dc 0  ac 0  portnum 4  z0 50

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control
set wr_singlescale

* operating point
op
let ic_p      = 1e3 * @q.x1.xq1.qnpn13g2[ic]
let ic_n      = 1e3 * @q.x1.xq2.qnpn13g2[ic]
let ic_ref    = 1e3 * @q.x1.xq0.qnpn13g2[ic]
let v_ipre    = v(ipre)
let vce_dc    = v(rfcp) - v(x1.ep)
let ratio     = ic_p / ic_ref
echo "ic_p_ma = $&ic_p"
echo "ic_n_ma = $&ic_n"
echo "ic_ref_ma = $&ic_ref"
echo "v_ipre = $&v_ipre"
echo "vce_dc = $&vce_dc"
echo "mirror_ratio = $&ratio"
let i_block   = 1e3 * i(vddp)
echo "current_ma = $&i_block"

* mu of both modes from the unloaded copy
sp dec 40 1g 100g
benches/preamp_mu
let mu_dd_min = mu_diff_min
let mu_cc_min = mu_cm_min
let rev_dd = db(dd12)
meas sp sdd12_db find rev_dd at=24.1e9
echo "mu_dd_min = $&mu_dd_min"
echo "mu_cc_min = $&mu_cc_min"

* match, gain and core load with the LO off, switches static at VG
save v(rfp) v(rfn) v(rfsp) v(rfsn) v(rfcp) v(rfcn) i(vmp) i(vmn)
ac lin 41 22g 26g
let vin       = v(rfp) - v(rfn)
let iin       = (v(rfsp) - v(rfp) - v(rfsn) + v(rfn))/100
let zin       = vin/iin
let s11_db    = db((zin - 100)/(zin + 100))
let av_db     = db((v(rfcp) - v(rfcn)) / vin)
let s11_worst = vecmax(s11_db)
let av_min    = vecmin(av_db)
let av_max    = vecmax(av_db)
echo "s11_lo_off_db = $&s11_worst"
echo "gain_lo_off_min_db = $&av_min"
echo "gain_lo_off_max_db = $&av_max"
let y_off     = (i(vmp) - i(vmn))/(v(rfcp) - v(rfcn))
let r_off     = 1/real(y_off)
let c_off     = 1e15*imag(y_off)/(2*pi*frequency)
meas ac core_off_ohm find r_off at=24.1e9
meas ac core_off_ff  find c_off at=24.1e9

* collector tank, differential impedance with the RF port terminated
alter @vrp[acmag] = 0
alter @vrn[acmag] = 0
alter @iz[acmag]  = 1
ac lin 321 10g 42g
let zc = v(rfcp) - v(rfcn)
meas ac tank_center when vp(zc)=0 fall=1
let tank_ghz = tank_center/1e9
meas ac zc_24g find vm(zc) at=24.1e9
echo "tank_center_lo_off_ghz = $&tank_ghz"
echo "tank_z_24g_ohm = $&zc_24g"

* match, gain and core load with the LO on, 5 ns window after 2 ns
save v(rfp) v(rfn) v(rfsp) v(rfsn) v(rfcp) v(rfcn) i(vmp) i(vmn)
tran 1p 7n 0 1p
linearize v(rfp) v(rfn) v(rfsp) v(rfsn) v(rfcp) v(rfcn) i(vmp) i(vmn)
let last    = length(time) - 2
let first   = last + 1 - 5000
let tone_t  = time[first, last]
let tone_f  = 24.2e9
let port_v  = v(rfp)[first, last] - v(rfn)[first, last]
let port_i  = (v(rfsp)[first, last] - v(rfp)[first, last] - v(rfsn)[first, last] + v(rfn)[first, last])/100
let port_z0 = 100
benches/port_gamma
let s11_lo_on = gamma_db
let tone_sig = port_v
benches/tone_phasor
let vin_amp = tone_amp
let tone_sig = v(rfcp)[first, last] - v(rfcn)[first, last]
benches/tone_phasor
let av      = tone_amp/vin_amp
let gain    = db(av)
let vc      = tone_re + j(tone_im)
let tone_sig = (i(vmp)[first, last] - i(vmn)[first, last])/2
benches/tone_phasor
let y_core  = 2*(tone_re + j(tone_im))/vc
let core_r  = 1/real(y_core)
let core_c  = 1e15*imag(y_core)/(2*pi*tone_f)
echo "s11_24g_db = $&s11_lo_on"
echo "gain_db = $&gain"
echo "core_load_ohm = $&core_r"
echo "core_load_ff = $&core_c"

* collector tank with the LO on, where the impedance phase crosses zero
* Each test tone is a sine, so the impedance takes the phase of j times the
* voltage phasor. The phase is taken as linear between the two tones.
let tone_sig = v(rfcp)[first, last] - v(rfcn)[first, last]
let tone_f   = 22.6e9
benches/tone_phasor
let ph_low   = ph(j(tone_re + j(tone_im)))
let tone_f   = 25.8e9
benches/tone_phasor
let ph_high  = ph(j(tone_re + j(tone_im)))
let tank_on  = 22.6 + 3.2*ph_low/(ph_low - ph_high)
echo "tank_center_lo_on_ghz = $&tank_on"

* gain at -15 dBm into 100 ohm, 79.5 mV peak differential at the pins
set gain_small = $&gain
alterparam arf = 79.5m
reset
save v(rfp) v(rfn) v(rfcp) v(rfcn) v(x1.ep) v(x1.en)
tran 1p 7n 0 1p
linearize v(rfp) v(rfn) v(rfcp) v(rfcn) v(x1.ep) v(x1.en)
let last     = length(time) - 2
let first    = last + 1 - 5000
let tone_t   = time[first, last]
let tone_f   = 24.2e9
let tone_sig = v(rfp)[first, last] - v(rfn)[first, last]
benches/tone_phasor
let vin_amp  = tone_amp
let tone_sig = v(rfcp)[first, last] - v(rfcn)[first, last]
benches/tone_phasor
let gain_large     = db(tone_amp/vin_amp)
let compression_db = $gain_small - gain_large
let vce_p    = vecmax(v(rfcp)[first, last] - v(x1.ep)[first, last])
let vce_n    = vecmax(v(rfcn)[first, last] - v(x1.en)[first, last])
let vce_peak = vce_p
if vce_n > vce_p
  let vce_peak = vce_n
end
let swing    = 0.5*tone_amp
echo "gain_15dbm_db = $&gain_large"
echo "compression_db = $&compression_db"
echo "swing_side_v = $&swing"
echo "vce_peak_v = $&vce_peak"
.endc

.end
