* ----------------------------------------------------------------------------
* whole.sp    Whole-circuit two-tone transient at one code
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

XDUT  rfp rfn loip loin loqp loqn ifp ifn code3 code2 code1 code0 vdd 0  rakora_top

Vdd   vdd  0  {vdd}

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

* RF, two tones from 100 ohm differential
.param arf    = 10m
.param arf300 = 10m
Vrp1  rp1  0    sin(0 {arf} 24.1e9 0 0 0)
Vrp2  rfsp rp1  sin(0 {arf300} 24.3e9 0 0 0)
Vrn1  rn1  0    sin(0 {arf} 24.1e9 0 0 180)
Vrn2  rfsn rn1  sin(0 {arf300} 24.3e9 0 0 180)
Rsp   rfsp rfp  50
Rsn   rfsn rfn  50

* LO, 0 dBm per differential phase from 100 ohm
XLO   loip loin loqp loqn  lo_drive

* code pins
XCODE code3 code2 code1 code0  code_pins  code={code}

* IF load
XIFL  ifp ifn  if_load

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.save v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.xmix.gip) v(xdut.vg)
.save v(xdut.lobip) v(xdut.lobin) v(xdut.xloi.gatep) v(xdut.xloi.gaten) v(xdut.xloi.tail)

.meas tran code param='code'

.control
tran 0.5p 15n 0 0.5p
linearize v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.xmix.gip) v(xdut.lobip) v(xdut.lobin) v(xdut.xloi.gatep) v(xdut.xloi.gaten) v(xdut.xloi.tail) v(xdut.vg)

* 10 ns window, whole periods of every tone
let last  = length(time) - 2
let first = last + 1 - 20000
let tone_t = time[first, last]

* RF port
let tone_sig = v(rfp)[first, last] - v(rfn)[first, last]
let tone_f = 24.1e9
benches/tone_phasor
let rf100 = tone_amp
let tone_f = 24.3e9
benches/tone_phasor
let rf300 = tone_amp

* IF output
let tone_sig = v(ifp)[first, last] - v(ifn)[first, last]
let tone_f = 100e6
benches/tone_phasor
let if100 = tone_amp
let tone_f = 300e6
benches/tone_phasor
let if300 = tone_amp

let gain_db        = db(if100/rf100)
let gain300_rel_db = db(if300/rf300) - gain_db

* port power and IF amplitude, for the compression check
let rf_dbm   = 10*log10(rf100^2/(2*100)/1e-3)
let if_amp_v = if100

* gate bias
let vg_v = mean(v(xdut.vg)[first, last])

* LO drive
let tone_sig = v(xdut.xmix.gip)[first, last]
let tone_f = 12e9
benches/tone_phasor
let lo_gate_v = tone_amp
let vdsp = v(xdut.lobip)[first, last] - v(xdut.xloi.tail)[first, last]
let vdsn = v(xdut.lobin)[first, last] - v(xdut.xloi.tail)[first, last]
* OUTP is the drain of the device whose gate is GATEN
let vdgp = v(xdut.lobip)[first, last] - v(xdut.xloi.gaten)[first, last]
let vdgn = v(xdut.lobin)[first, last] - v(xdut.xloi.gatep)[first, last]
let lo_vds_peak_v = vecmax(vdsp)
if vecmax(vdsn) > lo_vds_peak_v
  let lo_vds_peak_v = vecmax(vdsn)
end
let lo_vdg_peak_v = vecmax(vdgp)
if vecmax(vdgn) > lo_vdg_peak_v
  let lo_vdg_peak_v = vecmax(vdgn)
end

echo "gain_db = $&gain_db"
echo "gain300_rel_db = $&gain300_rel_db"
echo "rf_dbm = $&rf_dbm"
echo "if_amp_v = $&if_amp_v"
echo "lo_gate_v = $&lo_gate_v"
echo "lo_vds_peak_v = $&lo_vds_peak_v"
echo "lo_vdg_peak_v = $&lo_vdg_peak_v"
echo "vg_v = $&vg_v"
.endc

