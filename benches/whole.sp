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

* LO, 0 dBm per differential phase from 100 ohm unless alo is swept
.param alo = 0.4472
XLO   loip loin loqp loqn  lo_drive  alo={alo}

* code pins
XCODE code3 code2 code1 code0  code_pins  code={code}

* IF load
XIFL  ifp ifn  if_load

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* The window, 1 to 7 ns, holds no whole period of the IF tones, so the gain
* comes from a least-squares fit of the written waveforms (benches/whole_fit.tcl).
* The window holds 72 LO periods, so the LO figures are taken in the deck.
.save v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.xmix.gip) v(xdut.vg)
.save v(xdut.rfcp) v(xdut.rfcn) v(xdut.ifmp) v(xdut.ifmn)
.save v(xdut.lobip) v(xdut.lobin) v(xdut.xloi.gatep) v(xdut.xloi.gaten) v(xdut.xloi.tail)

.meas tran code param='code'

.control
tran 0.5p 7n 0 0.5p
linearize v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.xmix.gip) v(xdut.lobip) v(xdut.lobin) v(xdut.xloi.gatep) v(xdut.xloi.gaten) v(xdut.xloi.tail) v(xdut.vg) v(xdut.rfcp) v(xdut.rfcn) v(xdut.ifmp) v(xdut.ifmn)

let rf = v(rfp) - v(rfn)
let ifo = v(ifp) - v(ifn)
wrdata whole.dat rf ifo

* collectors and IF nodes, for the gain of each stage
let rfc = v(xdut.rfcp) - v(xdut.rfcn)
let ifm = v(xdut.ifmp) - v(xdut.ifmn)
wrdata stages.dat rfc ifm

let last  = length(time) - 2
let first = last + 1 - 12000
let tone_t = time[first, last]

* gate bias
let vg_v = mean(v(xdut.vg)[first, last])

* LO drive
let tone_sig = v(xdut.xmix.gip)[first, last]
let tone_f = 12e9
benches/tone_phasor
let lo_gate_v = tone_amp
let peak_first = first
let peak_last = last
benches/lo_pair_peaks

echo "lo_gate_v = $&lo_gate_v"
echo "lo_vds_peak_v = $&lo_vds_peak_v"
echo "lo_vdg_peak_v = $&lo_vdg_peak_v"
echo "vg_v = $&vg_v"
.endc
