mixer_core and if_buffer block bench, ideal LO and RF stand-ins
* ----------------------------------------------------------------------------
* mixer_block.sp    Mixer and IF buffer gain over the codes
* ----------------------------------------------------------------------------

.include benches/harness.sp

* The LO and the collectors are ideal sources behind a source resistance, so
* this bench sizes the switches apart from the LO buffers and pre-amplifier.

XMIX  rfcp rfcn lobip lobin lobqp lobqn vg ifmp ifmn 0  mixer_core
XIFB  ifmp ifmn ifp ifn iif vdd 0  if_buffer
XDAC  code3 code2 code1 code0 vg vdd 0  bias_dac
XIFL  ifp ifn  if_load
Vdd   vdd  0  {vdd}

.param code = 4
XCODE code3 code2 code1 code0  code_pins  code={code}
Iif   iif  0  50u

* LO stand-in, 0.5 V a side at 12 GHz from 100 ohm
.param alo = 0.5
Vlip  slip 0  sin(0 {alo} 12e9 0 0 0)
Vlin  slin 0  sin(0 {alo} 12e9 0 0 180)
Vlqp  slqp 0  sin(0 {alo} 12e9 0 0 90)
Vlqn  slqn 0  sin(0 {alo} 12e9 0 0 270)
Rlip  slip lobip  100
Rlin  slin lobin  100
Rlqp  slqp lobqp  100
Rlqn  slqn lobqn  100

* collector stand-in, two tones from 60 ohm
Vrp1  rp1  0     sin(0 5m 24.1e9 0 0 0)
Vrp2  rfsp rp1   sin(0 5m 24.3e9 0 0 0)
Vrn1  rn1  0     sin(0 5m 24.1e9 0 0 180)
Vrn2  rfsn rn1   sin(0 5m 24.3e9 0 0 180)
Rrp   rfsp rfcp  60
Rrn   rfsn rfcn  60

.save v(ifp) v(ifn) v(rfcp) v(rfcn) v(ifmp) v(ifmn)

.control
let step = 4
while step < 14
  alterparam code = $&step
  reset
  tran 0.5p 15n 0 0.5p
  linearize v(ifp) v(ifn) v(rfcp) v(rfcn) v(ifmp) v(ifmn)
  let last  = length(time) - 2
  let first = last + 1 - 20000
  let tone_t = time[first, last]

  let tone_sig = v(rfcp)[first, last] - v(rfcn)[first, last]
  let tone_f = 24.1e9
  benches/tone_phasor
  let rf100 = tone_amp
  let tone_f = 24.3e9
  benches/tone_phasor
  let rf300 = tone_amp

  let tone_sig = v(ifmp)[first, last] - v(ifmn)[first, last]
  let tone_f = 100e6
  benches/tone_phasor
  let mixer_db = db(tone_amp/rf100)

  let tone_sig = v(ifp)[first, last] - v(ifn)[first, last]
  benches/tone_phasor
  let gain_db = db(tone_amp/rf100)
  let tone_f = 300e6
  benches/tone_phasor
  let gain300_rel_db = db(tone_amp/rf300) - gain_db

  echo "gain_db_$&step = $&gain_db"
  echo "mixer_db_$&step = $&mixer_db"
  echo "gain300_rel_db_$&step = $&gain300_rel_db"
  destroy all
  let step = step + 1
end
.endc

.end
