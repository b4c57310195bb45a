* mixer_core and if_buffer block bench
XMIX rfcp rfcn lobip lobin lobqp lobqn vg ifmp ifmn 0 mixer_core
XIFB ifmp ifmn ifp ifn iif vdd 0 if_buffer
XDAC c3 c2 c1 c0 vg vdd 0 bias_dac
Vdd vdd 0 {vdd}
.param code=8
Vc3 c3 0 {vdd*floor(code/8)}
Vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc0 c0 0 {vdd*(code-2*floor(code/2))}
Iif iif 0 50u
* stand-in LO drive, 0.45 V a side at 12 GHz from 50 ohm-ish drains
.param alo=0.5
Vlip slip 0 sin(0 {alo} 12e9 0 0 0)
Vlin slin 0 sin(0 {alo} 12e9 0 0 180)
Vlqp slqp 0 sin(0 {alo} 12e9 0 0 90)
Vlqn slqn 0 sin(0 {alo} 12e9 0 0 270)
Rlip slip lobip 100
Rlin slin lobin 100
Rlqp slqp lobqp 100
Rlqn slqn lobqn 100
* stand-in RF drive from the collectors, 60 ohm
Vrp srp 0 sin(0 5m 24.1e9 0 0 0)
Vrn srn 0 sin(0 5m 24.1e9 0 0 180)
Vrp2 srp srp2 sin(0 5m 24.3e9 0 0 0)
Vrn2 srn srn2 sin(0 5m 24.3e9 0 0 180)
Rrp srp2 rfcp 60
Rrn srn2 rfcn 60
* IF load
Rif ifp ifn 2k
Cifp ifp 0 0.3p
Cifn ifn 0 0.3p
.save v(ifp) v(ifn) v(rfcp) v(rfcn) v(ifmp) v(ifmn) v(xmix.gip) i(vdd)
.control
let k = 4
while k < 14
  alterparam code = $&k
  reset
  tran 0.5p 15n 0 0.5p
  linearize v(ifp) v(ifn) v(rfcp) v(rfcn) v(ifmp) v(ifmn) v(xmix.gip)
  let n = length(time)
  let i0 = floor(5n/0.5p)
  let tone_t = time[i0, n-2]
  let tone_sig = v(ifp)[i0,n-2] - v(ifn)[i0,n-2]
  let tone_f = 100e6
  benches/tone_phasor
  let if1 = tone_amp
  let tone_f = 300e6
  benches/tone_phasor
  let if3 = tone_amp
  let tone_sig = v(ifmp)[i0,n-2] - v(ifmn)[i0,n-2]
  let tone_f = 100e6
  benches/tone_phasor
  let ifm1 = tone_amp
  let tone_sig = v(rfcp)[i0,n-2] - v(rfcn)[i0,n-2]
  let tone_f = 24.1e9
  benches/tone_phasor
  let rf1 = tone_amp
  let tone_f = 24.3e9
  benches/tone_phasor
  let rf3 = tone_amp
  let tone_sig = v(xmix.gip)[i0,n-2]
  let tone_f = 12e9
  benches/tone_phasor
  let g = db(if1/rf1)
  let gm = db(ifm1/rf1)
  let g3 = db(if3/rf3) - g
  let vgd = mean(v(xmix.gip)[i0,n-2])
  let dcif = mean(v(ifp)[i0,n-2])
  echo "code $&k gain_db $&g mixer_db $&gm rel300 $&g3 lo_amp $&tone_amp vg $&vgd ifdc $&dcif"
  destroy all
  let k = k + 1
end
.endc
.end
