* Rakora idle output, 2LO leakage and supply power with the LO on

.include spice/rakora_top.sp
.include trim/typical_code.sp
.include benches/harness.sp

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

XDUT  rfp rfn loip loin loqp loqn ifp ifn code3 code2 code1 code0 vdd 0  rakora_top

Vdd   vdd  0  {vdd}

* RF port terminated in 100 ohm differential
Rtp   rfp  0  50
Rtn   rfn  0  50

* LO, 0 dBm per differential phase from 100 ohm
XLO   loip loin loqp loqn  lo_drive

* code pins
XCODE code3 code2 code1 code0  code_pins  code={code}

* IF load
XIFL  ifp ifn  if_load

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.save v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.rfcp) v(xdut.rfcn) v(xdut.xmix.gip) v(vdd) i(vdd) v(xdut.vg)
.save v(xdut.lobip) v(xdut.lobin) v(xdut.xloi.gatep) v(xdut.xloi.gaten) v(xdut.xloi.tail)

* The LO rises over its first 0.5 ns, and the offset over 2.5 to 4.5 ns lies
* within 3 uV of that over the last 2 ns of a 12 ns run.
.control
tran 1p 4.5n 0 1p
linearize v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.rfcp) v(xdut.rfcn) v(xdut.xmix.gip) v(vdd) i(vdd) v(xdut.lobip) v(xdut.lobin) v(xdut.xloi.gatep) v(xdut.xloi.gaten) v(xdut.xloi.tail) v(xdut.vg)

* last 2 ns, whole periods of the LO and 2LO
let last  = length(time) - 2
let first = last + 1 - 2000
let tone_t = time[first, last]

* output offset
let offset_signed_mv = 1e3*mean(v(ifp)[first, last] - v(ifn)[first, last])
let offset_mv        = abs(offset_signed_mv)

* 2LO into the RF termination
let tone_sig = v(rfp)[first, last] - v(rfn)[first, last]
let tone_f = 24e9
benches/tone_phasor
let p2lo_dbm = 10*log10(1e3*tone_amp^2/(2*100))

* 2LO at the collectors
let tone_sig = v(xdut.rfcp)[first, last] - v(xdut.rfcn)[first, last]
benches/tone_phasor
let col2lo_mv = 1e3*tone_amp

* supply
let supply_mw = -1e3*mean(v(vdd)[first, last]*i(vdd)[first, last])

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

echo "offset_mv = $&offset_mv"
echo "offset_signed_mv = $&offset_signed_mv"
echo "p2lo_dbm = $&p2lo_dbm"
echo "col2lo_mv = $&col2lo_mv"
echo "supply_mw = $&supply_mw"
echo "lo_gate_v = $&lo_gate_v"
echo "lo_vds_peak_v = $&lo_vds_peak_v"
echo "lo_vdg_peak_v = $&lo_vdg_peak_v"
echo "vg_v = $&vg_v"
.endc

.end
