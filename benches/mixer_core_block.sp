Mixer core block testbench
* ----------------------------------------------------------------------------
* mixer_core_block.sp    Mixer core conversion gain from the collectors
* ----------------------------------------------------------------------------

.include benches/harness.sp

.param arf  = 10m      $ per tone and side, open circuit, far below compression
.param alo  = 0.47     $ open circuit, 0.42 V at the drains at tt
.param llo  = 2.15n    $ tunes the drawn LO input at 12 GHz
.param code = 8        $ eight steps above the replica, the best VG at tt

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

XMIX  rfcp  rfcn  loip  loin  loqp  loqn  vg  ifmp  ifmn  0  mixer_core

* ----------------------------------------------------------------------------
* Neighbour stand-ins
* ----------------------------------------------------------------------------

* The neighbours are ideal sources, coils and capacitors here. None of them
* is part of the core.

* pre-amplifier collectors, two tones a side from the de-Q'd tank (60 ohm)
Vrp1  rp1   0     sin(0 {arf} 24.1e9 0 0 0)
Vrp2  rfsp  rp1   sin(0 {arf} 24.3e9 0 0 0)
Vrn1  rn1   0     sin(0 {arf} 24.1e9 0 0 180)
Vrn2  rfsn  rn1   sin(0 {arf} 24.3e9 0 0 180)
Rrp   rfsp  rfcp  60
Rrn   rfsn  rfcn  60

* LO buffer drains
* Each phase comes from the tank's Rp (450 ohm) and scales with absolute
* temperature, as the buffer's tail current does. The coil and the pair's
* drain capacitance tune the drawn LO input (52 fF at tt) to 12 GHz. The bare
* schematic's input is 33 fF and needs llo = 2.78n for the same tuning.
Blip  slip  0     v = {alo}*(temper + 273.15)/300.15*sin(2*pi*12e9*time)
Blin  slin  0     v = {alo}*(temper + 273.15)/300.15*sin(2*pi*12e9*time + pi)
Blqp  slqp  0     v = {alo}*(temper + 273.15)/300.15*sin(2*pi*12e9*time + pi/2)
Blqn  slqn  0     v = {alo}*(temper + 273.15)/300.15*sin(2*pi*12e9*time - pi/2)
Rlip  slip  loip  450
Rlin  slin  loin  450
Rlqp  slqp  loqp  450
Rlqn  slqn  loqn  450
Llip  loip  0     {llo}
Llin  loin  0     {llo}
Llqp  loqp  0     {llo}
Llqn  loqn  0     {llo}
Clip  loip  0     30f
Clin  loin  0     30f
Clqp  loqp  0     30f
Clqn  loqn  0     30f

* IF buffer gates
Cifp  ifmp  0     0.4p
Cifn  ifmn  0     0.4p

* gate bias DAC
XVG   vg    gate_bias_replica  code={code}

.save v(rfcp) v(rfcn) v(ifmp) v(ifmn) v(loip) v(vg) v(xmix.gip)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
* 2.5 ns to settle, then a 10 ns window of whole periods of every tone
tran 1p 12.5n 0 1p
linearize v(rfcp) v(rfcn) v(ifmp) v(ifmn) v(loip) v(vg) v(xmix.gip)

let last  = length(time) - 2
let first = last + 1 - 10000
let tone_t = time[first, last]

* collectors
let tone_sig = v(rfcp)[first, last] - v(rfcn)[first, last]
let tone_f = 24.1e9
benches/tone_phasor
let rf100 = tone_amp
let tone_f = 24.3e9
benches/tone_phasor
let rf300 = tone_amp
let tone_f = 24e9
benches/tone_phasor
let lo2_mv = 1000*tone_amp

* IF nodes
let tone_sig = v(ifmp)[first, last] - v(ifmn)[first, last]
let tone_f = 100e6
benches/tone_phasor
let gain_db = db(tone_amp/rf100)
let tone_f = 300e6
benches/tone_phasor
let gain300_rel_db = db(tone_amp/rf300) - gain_db
let offset_mv = 1000*mean(tone_sig)

* LO and gate bias
let tone_sig = v(loip)[first, last]
let tone_f = 12e9
benches/tone_phasor
let lo_drain_v = tone_amp
let tone_sig = v(xmix.gip)[first, last]
benches/tone_phasor
let lo_gate_v = tone_amp
let vg_v = mean(v(vg)[first, last])

echo "gain_db = $&gain_db"
echo "gain300_rel_db = $&gain300_rel_db"
echo "offset_mv = $&offset_mv"
echo "lo2_mv = $&lo2_mv"
echo "lo_drain_v = $&lo_drain_v"
echo "lo_gate_v = $&lo_gate_v"
echo "vg_v = $&vg_v"
.endc

.end
