lo_buffer block bench, both buffers driving the drawn mixer core
* ----------------------------------------------------------------------------
* lo_buffer_block.sp    LO buffer tuning, swing, stress and current
* ----------------------------------------------------------------------------

.include benches/harness.sp

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

Vdd    vdd    0      {vdd}
Vsense vdd    vddb   0                                   $ I buffer supply current

* bias block, its other outputs into the diodes of their stages
XBIA   ipre   ibi    ibq    iif    idac   vdd    0   bias
XDIO   ipre   dloi   dloq   iif    vdd                 bias_diodes
Rdac   idac   0      10k

* ----------------------------------------------------------------------------
* LO source
* ----------------------------------------------------------------------------

* Four 50 ohm halves, lo_dbm available per differential phase. Only the I
* phase carries the small-signal drive. Sweep flo in whole GHz with
* signoff sim --at, so the 1 ns window holds whole periods.
.param flo    = 12g
.param lo_dbm = 0
.param alo    = {0.447*pow(10,lo_dbm/20)}
Vsrcp   srcp   0      dc 0  ac 0.5      sin(0 {alo} {flo} 0 0 0)
Vsrcn   srcn   0      dc 0  ac 0.5 180  sin(0 {alo} {flo} 0 0 180)
Vsrcqp  srcqp  0      dc 0              sin(0 {alo} {flo} 0 0 90)
Vsrcqn  srcqn  0      dc 0              sin(0 {alo} {flo} 0 0 270)
Rsrcp   srcp   inp    50
Rsrcn   srcn   inn    50
Rsrcqp  srcqp  inqp   50
Rsrcqn  srcqn  inqn   50

* ----------------------------------------------------------------------------
* Devices under test
* ----------------------------------------------------------------------------

X1     inp    inn    outp   outn   ibi    vddb   0   lo_buffer
X2     inqp   inqn   outqp  outqn  ibq    vdd    0   lo_buffer

* ----------------------------------------------------------------------------
* Mixer core
* ----------------------------------------------------------------------------

* The core is the real cell, so signoff supplies its extraction. Its
* neighbours are stand-ins, because they bear on the LO load only through
* the switch state.
XMIX   rfcp   rfcn   outp   outn   outqp  outqn  vg  ifmp  ifmn  0   mixer_core

* collectors, the de-Q'd tank at 60 ohm
Rcp    rfcp   0      60
Rcn    rfcn   0      60

* IF buffer gates
Cifp   ifmp   0      0.4p
Cifn   ifmn   0      0.4p

* gate bias DAC
.param code = 8
XVG    vg     gate_bias_replica  code={code}

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.save v(inp) v(inn) i(vsrcp) v(outp) v(outn) v(vg) v(xmix.gip) v(xmix.gin)
.save v(x1.gatep) v(x1.gaten) v(x1.tail) v(x1.gbias) i(vsense) i(vdd)

.csparam flo_hz = {flo}

.control
op
let tail_dc  = v(x1.tail)
let gbias_dc = v(x1.gbias)
let vg_dc    = v(vg)
echo "tail_dc_v = $&tail_dc"
echo "gbias_dc_v = $&gbias_dc"
echo "vg_v = $&vg_dc"

* tank tuning, switches static at VG
ac lin 481 6g 18g
let gain = vdb(outp, outn)
meas ac gain_peak max gain
let edge = gain_peak - 3
meas ac f_low  when gain=edge rise=1
meas ac f_high when gain=edge fall=1
let f_center = sqrt(f_low*f_high)/1e9
let band = (f_high - f_low)/1e9
echo "tank_center_ghz = $&f_center"
echo "tank_band_ghz = $&band"

* input match
let zin = (v(inp) - v(inn))/(-i(vsrcp))
let return_loss = db((zin - 100)/(zin + 100))
meas ac s11_db find return_loss at=12e9

* large signal, a 1 ns window after 3 ns
tran 0.5p 4n 0 0.5p
linearize v(outp) v(outn) v(xmix.gip) v(xmix.gin) v(x1.gatep) v(x1.gaten) v(x1.tail) i(vsense) i(vdd)
let last   = length(time) - 2
let first  = last + 1 - 2000
let tone_t = time[first, last]
let tone_f = flo_hz

* fundamentals
let tone_sig = v(outp)[first, last] - v(outn)[first, last]
benches/tone_phasor
let drain_v   = tone_amp/2
let tone_sig = v(x1.gatep)[first, last] - v(x1.gaten)[first, last]
benches/tone_phasor
let gate_v    = tone_amp/2
let tone_sig = v(xmix.gip)[first, last] - v(xmix.gin)[first, last]
benches/tone_phasor
let switch_v  = tone_amp/2

* stress and headroom
* XM1 drains OUTN and XM2 drains OUTP, so each drain pairs with the
* opposite gate.
let vdsp = v(outp)[first, last] - v(x1.tail)[first, last]
let vdsn = v(outn)[first, last] - v(x1.tail)[first, last]
let vdgp = v(outp)[first, last] - v(x1.gaten)[first, last]
let vdgn = v(outn)[first, last] - v(x1.gatep)[first, last]
let vds_max = vecmax(vdsp)
if vecmax(vdsn) > vds_max
  let vds_max = vecmax(vdsn)
end
let vdg_max = vecmax(vdgp)
if vecmax(vdgn) > vdg_max
  let vdg_max = vecmax(vdgn)
end
let drain_peak = vecmax(v(outp)[first, last])
let tail_min   = vecmin(v(x1.tail)[first, last])
let block_ma   = 1e3*mean(i(vsense)[first, last])
let total_ma   = -1e3*mean(i(vdd)[first, last])

echo "drain_v = $&drain_v"
echo "gate_v = $&gate_v"
echo "switch_v = $&switch_v"
echo "drain_peak_v = $&drain_peak"
echo "pair_vds_max_v = $&vds_max"
echo "pair_vdg_max_v = $&vdg_max"
echo "tail_vds_min_v = $&tail_min"
echo "block_ma = $&block_ma"
echo "total_ma = $&total_ma"
.endc

.end
