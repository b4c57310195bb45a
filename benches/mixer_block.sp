mixer_core and if_buffer block bench, LO and collector stand-ins
* ----------------------------------------------------------------------------
* mixer_block.sp    Mixer and IF buffer gain at one gate bias code
* ----------------------------------------------------------------------------

.include benches/harness.sp

* The LO and the collectors are ideal sources behind a source resistance, so
* this bench sizes the switches and the gate bias apart from the LO buffers
* and the pre-amplifier. IDAC and the IF buffer's reference come from the
* real bias block. Sweep the code with signoff sim --at code=...

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

XMIX  rfcp rfcn lobip lobin lobqp lobqn vg ifmp ifmn 0  mixer_core
XIFB  ifmp ifmn ifp ifn iif vdd 0  if_buffer
XDAC  code3 code2 code1 code0 idac vg vdd 0  bias_dac
XBIA  ipre iloi iloq iif idac vdd 0  bias
XIFL  ifp ifn  if_load
Vdd   vdd  0  {vdd}

.param code = 7
XCODE code3 code2 code1 code0  code_pins  code={code}

* loads of the unused bias outputs
XQP   ipre  ipre  qpe  0    npn13G2       Nx=1                                                  $ pre-amplifier reference diode
XRQP  qpe   0     0         rppd          w=4u   l=0.64u  b=0                                     $ 59 ohm ballast
XNI   iloi  iloi  0    0    sg13_lv_nmos  w=16u  l=1u     ng=8  as=2.4p ad=2.4p ps=20u pd=20u   $ LO buffer tail diode
XNQ   iloq  iloq  0    0    sg13_lv_nmos  w=16u  l=1u     ng=8  as=2.4p ad=2.4p ps=20u pd=20u   $ LO buffer tail diode

* ----------------------------------------------------------------------------
* Stand-ins
* ----------------------------------------------------------------------------

* LO, 12 GHz from 100 ohm
* alo = 0.5 gives the gate swing of the real LO buffers at tt (0.40 V). For
* another corner, set it with --at alo=... to match conv.lo_gate_v there.
.param alo = 0.5
Vlip  slip 0  sin(0 {alo} 12e9 0 0 0)
Vlin  slin 0  sin(0 {alo} 12e9 0 0 180)
Vlqp  slqp 0  sin(0 {alo} 12e9 0 0 90)
Vlqn  slqn 0  sin(0 {alo} 12e9 0 0 270)
Rlip  slip lobip  100
Rlin  slin lobin  100
Rlqp  slqp lobqp  100
Rlqn  slqn lobqn  100

* collectors, two tones from 60 ohm
Vrp1  rp1  0     sin(0 5m 24.1e9 0 0 0)
Vrp2  rfsp rp1   sin(0 5m 24.3e9 0 0 0)
Vrn1  rn1  0     sin(0 5m 24.1e9 0 0 180)
Vrn2  rfsn rn1   sin(0 5m 24.3e9 0 0 180)
Rrp   rfsp rfcp  60
Rrn   rfsn rfcn  60

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.save v(ifp) v(ifn) v(rfcp) v(rfcn) v(ifmp) v(ifmn) v(vg) v(xmix.gip)

.meas tran code param='code'

.control
tran 0.5p 15n 0 0.5p
linearize v(ifp) v(ifn) v(rfcp) v(rfcn) v(ifmp) v(ifmn) v(vg) v(xmix.gip)

* 10 ns window, whole periods of every tone
let last  = length(time) - 2
let first = last + 1 - 20000
let tone_t = time[first, last]

* collectors
let tone_sig = v(rfcp)[first, last] - v(rfcn)[first, last]
let tone_f = 24.1e9
benches/tone_phasor
let rf100 = tone_amp
let tone_f = 24.3e9
benches/tone_phasor
let rf300 = tone_amp

* mixer output
let tone_sig = v(ifmp)[first, last] - v(ifmn)[first, last]
let tone_f = 100e6
benches/tone_phasor
let mixer_db = db(tone_amp/rf100)

* IF output
let tone_sig = v(ifp)[first, last] - v(ifn)[first, last]
benches/tone_phasor
let gain_db = db(tone_amp/rf100)
let tone_f = 300e6
benches/tone_phasor
let gain300_rel_db = db(tone_amp/rf300) - gain_db

* gate drive and bias
let tone_sig = v(xmix.gip)[first, last]
let tone_f = 12e9
benches/tone_phasor
let lo_gate_v = tone_amp
let vg_v = mean(v(vg)[first, last])

echo "gain_db = $&gain_db"
echo "mixer_db = $&mixer_db"
echo "gain300_rel_db = $&gain300_rel_db"
echo "lo_gate_v = $&lo_gate_v"
echo "vg_v = $&vg_v"
.endc

.end
