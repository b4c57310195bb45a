Rakora RF overdrive, device stress and gain recovery
* ----------------------------------------------------------------------------
* overdrive.sp    Device stress under a strong RF burst
* ----------------------------------------------------------------------------

.include spice/rakora_top.sp
.include trim/typical_code.sp
.include benches/harness.sp

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

XDUT  rfp rfn loip loin loqp loqn ifp ifn code3 code2 code1 code0 vdd 0  rakora_top

Vdd   vdd  0  {vdd}

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

* RF burst of abig from 0.5 to 3 ns, then a small tone, from 100 ohm
* differential. The 250 MHz IF puts whole periods of every tone in the
* 4 to 8 ns window.
.param abig   = 0.4472
.param asmall = 4.47m
.param burst  = {abig}
Brp   rfsp 0  v = (time > 0.5n && time < 3n ? {burst} : {asmall})*sin(2*pi*24.25e9*time)
Brn   rfsn 0  v = -(time > 0.5n && time < 3n ? {burst} : {asmall})*sin(2*pi*24.25e9*time)
Rsp   rfsp rfp  50
Rsn   rfsn rfn  50

XLO   loip loin loqp loqn  lo_drive
XCODE code3 code2 code1 code0  code_pins  code={code}
XIFL  ifp ifn  if_load

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.save v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.rfcp) v(xdut.rfcn) v(xdut.xpre.ep) v(xdut.xpre.en)
.save v(xdut.lobip) v(xdut.lobin) v(xdut.xloi.gatep) v(xdut.xloi.gaten) v(xdut.xloi.tail)
.save v(xdut.xmix.gip) v(xdut.xmix.gin) v(xdut.xmix.gqp) v(xdut.xmix.gqn)
.save v(xdut.xmix.rfp) v(xdut.xmix.rfn) v(xdut.xmix.midp) v(xdut.xmix.midn) v(xdut.ifmp) v(xdut.ifmn)

.csparam abig_v = {abig}
.csparam asmall_v = {asmall}

.control
set noaskquit

* reference run with the small tone throughout, then the burst
setplot const
let gain_db = vector(2)
let run_index = 0
foreach level 0 1
  if $level = 0
    alterparam burst = $&const.asmall_v
  else
    alterparam burst = $&const.abig_v
  end
  reset
  tran 0.5p 8n 0 0.5p
  linearize
  let last   = length(time) - 2
  let first  = last + 1 - 8000
  let tone_t = time[first, last]
  let tone_f = 24.25e9
  let tone_sig = v(rfp)[first, last] - v(rfn)[first, last]
  benches/tone_phasor
  let port_v = tone_amp
  let tone_f = 250e6
  let tone_sig = v(ifp)[first, last] - v(ifn)[first, last]
  benches/tone_phasor
  let const.gain_db[const.run_index] = db(tone_amp/port_v)
  let const.run_index = const.run_index + 1
end

* peaks over the whole burst run
let vce_p = v(xdut.rfcp) - v(xdut.xpre.ep)
let vce_n = v(xdut.rfcn) - v(xdut.xpre.en)
let vce_peak_v = vecmax(vce_p)
if vecmax(vce_n) > vce_peak_v
  let vce_peak_v = vecmax(vce_n)
end

let peak_first = 0
let peak_last = length(time) - 1
benches/lo_pair_peaks

* switch gate to the lowest terminal of its quad, an upper bound on Vgs
let low_i = v(xdut.xmix.rfp)
let low_i = (v(xdut.xmix.rfn) lt low_i)*v(xdut.xmix.rfn) + (v(xdut.xmix.rfn) ge low_i)*low_i
let low_i = (v(xdut.xmix.midp) lt low_i)*v(xdut.xmix.midp) + (v(xdut.xmix.midp) ge low_i)*low_i
let low_i = (v(xdut.xmix.midn) lt low_i)*v(xdut.xmix.midn) + (v(xdut.xmix.midn) ge low_i)*low_i
let low_q = v(xdut.xmix.midp)
let low_q = (v(xdut.xmix.midn) lt low_q)*v(xdut.xmix.midn) + (v(xdut.xmix.midn) ge low_q)*low_q
let low_q = (v(xdut.ifmp) lt low_q)*v(xdut.ifmp) + (v(xdut.ifmp) ge low_q)*low_q
let low_q = (v(xdut.ifmn) lt low_q)*v(xdut.ifmn) + (v(xdut.ifmn) ge low_q)*low_q
let switch_vgs_peak_v = vecmax(v(xdut.xmix.gip) - low_i)
foreach gate gin
  if vecmax(v(xdut.xmix.$gate) - low_i) > switch_vgs_peak_v
    let switch_vgs_peak_v = vecmax(v(xdut.xmix.$gate) - low_i)
  end
end
foreach gate gqp gqn
  if vecmax(v(xdut.xmix.$gate) - low_q) > switch_vgs_peak_v
    let switch_vgs_peak_v = vecmax(v(xdut.xmix.$gate) - low_q)
  end
end

let rf_dbm        = 10*log10(const.abig_v^2/200/1e-3)
let gain_small_db = const.gain_db[0]
let gain_after_db = const.gain_db[1]
let recovery_db   = const.gain_db[1] - const.gain_db[0]
echo "rf_dbm = $&rf_dbm"
echo "vce_peak_v = $&vce_peak_v"
echo "lo_vds_peak_v = $&lo_vds_peak_v"
echo "lo_vdg_peak_v = $&lo_vdg_peak_v"
echo "switch_vgs_peak_v = $&switch_vgs_peak_v"
echo "gain_small_db = $&gain_small_db"
echo "gain_after_db = $&gain_after_db"
echo "recovery_db = $&recovery_db"
.endc

.end
