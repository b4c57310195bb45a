* ----------------------------------------------------------------------------
* if_buffer.sp    IF buffer gain, headroom, input load and compression
* ----------------------------------------------------------------------------

* The IF buffer block bench and the model's IF buffer run share this deck.
* Each includes it after its own source of IIF, which sinks the current
* through Viif: the block bench from a PTAT stand-in, because the bias
* block is no cell of the drawn buffer's configuration, and the model's run
* from a copy of the bias block, whose sink it needs.

.param ain  = 20m
.param cmix = 85f

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

XIFB  gp   gn   ifp  ifn  iif  vdd  0  if_buffer
XIFL  ifp  ifn  if_load
Vdd   vdd  0    {vdd}
Viif  iif  iifs 0

* gate current probes
Vgp   inp  gp   0
Vgn   inn  gn   0

* mixer output, about 1 kohm a side with its switch drains and route
Vin   sin  0    dc 0  ac 1  sin(0 {ain} 100e6)
Ein1  a    0    sin 0   0.5
Ein2  b    0    sin 0  -0.5
Rsp   a    inp  1k
Rsn   b    inn  1k
Cmp   inp  0    {cmix}
Cmn   inn  0    {cmix}

* ----------------------------------------------------------------------------
* Saturation replicas
* ----------------------------------------------------------------------------

* Each replica copies one schematic device and is set to that device's
* terminal voltages after the operating point, so its Vdsat also serves an
* extracted netlist, whose devices are renumbered.
Vrpd  rpd  0    0
Vrpg  rpg  0    0
Vrps  rps  0    0
Vrnd  rnd  0    0
Vrng  rng  0    0
Vrns  rns  0    0
Vrtd  rtd  0    0
Vrud  rud  0    0
Vrtg  rtg  0    0
Vrw   rw   0    {vdd}
XRP   rpd  rpg  rps  rw  sg13_lv_pmos  w=300u  l=0.13u  ng=60  as=60p    ad=57p    ps=344u   pd=323u   $ XMP
XRN   rnd  rng  rns  rw  sg13_lv_pmos  w=300u  l=0.13u  ng=60  as=60p    ad=57p    ps=344u   pd=323u   $ XMN
XRT   rtd  rtg  rw   rw  sg13_lv_pmos  w=80u   l=0.5u   ng=20  as=17.2p  ad=15.2p  ps=100u   pd=87.6u  $ XMTP
XRU   rud  rtg  rw   rw  sg13_lv_pmos  w=80u   l=0.5u   ng=20  as=17.2p  ad=15.2p  ps=100u   pd=87.6u  $ XMTN

.save v(vdd) v(ifp) v(ifn) v(gp) v(gn) v(a) v(b) v(iif) v(xifb.tailp) v(xifb.tailn) v(xifb.control) i(vdd) i(vgp) i(vgn) i(viif)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set noaskquit

* operating point
op
let if_level_v   = v(ifp)
let if_tail_v    = v(xifb.tailp)
let if_idd_ma    = -1e3*i(vdd)
let if_ibias_ua  = 1e6*i(viif)
let if_offset_mv = 1e3*(v(ifp) - v(ifn))
echo "if_level_v = $&if_level_v"
echo "if_tail_v = $&if_tail_v"
echo "if_idd_ma = $&if_idd_ma"
echo "if_ibias_ua = $&if_ibias_ua"
echo "if_offset_mv = $&if_offset_mv"

* saturation margins, Vsd less Vdsat
alter vrpd dc = $&v(ifn)
alter vrpg dc = $&v(gp)
alter vrps dc = $&v(xifb.tailp)
alter vrnd dc = $&v(ifp)
alter vrng dc = $&v(gn)
alter vrns dc = $&v(xifb.tailn)
alter vrtd dc = $&v(xifb.tailp)
alter vrud dc = $&v(xifb.tailn)
alter vrtg dc = $&v(xifb.control)
let vsd_p = op1.v(xifb.tailp) - op1.v(ifn)
let vsd_n = op1.v(xifb.tailn) - op1.v(ifp)
let vsd_t = op1.v(vdd) - op1.v(xifb.tailp)
let vsd_u = op1.v(vdd) - op1.v(xifb.tailn)
op
let sat_p = op1.vsd_p - abs(@n.xrp.nsg13_lv_pmos[vdss])
let sat_n = op1.vsd_n - abs(@n.xrn.nsg13_lv_pmos[vdss])
let sat_t = op1.vsd_t - abs(@n.xrt.nsg13_lv_pmos[vdss])
let sat_u = op1.vsd_u - abs(@n.xru.nsg13_lv_pmos[vdss])
let if_pair_sat_v = sat_p
if sat_n < sat_p
  let if_pair_sat_v = sat_n
end
let if_tail_sat_v = sat_t
if sat_u < sat_t
  let if_tail_sat_v = sat_u
end
echo "if_pair_sat_v = $&if_pair_sat_v"
echo "if_tail_sat_v = $&if_tail_sat_v"

* small-signal gain and IF node
ac lin 3 100e6 300e6
let gain_gate = (v(ifp) - v(ifn))/(v(gp) - v(gn))
let gain_thru = (v(ifp) - v(ifn))/(v(a) - v(b))
let if_gain_db             = db(gain_gate[0])
let if_gate_gain300_rel_db = db(gain_gate[2]) - db(gain_gate[0])
let if_gain300_rel_db      = db(gain_thru[2]) - db(gain_thru[0])
let node_p                 = imag(i(vgp)[0]/v(gp)[0])
let node_n                 = imag(i(vgn)[0]/v(gn)[0])
let if_node_ff             = 1e15*node_p/(2*pi*frequency[0])
if node_n > node_p
  let if_node_ff           = 1e15*node_n/(2*pi*frequency[0])
end
echo "if_gain_db = $&if_gain_db"
echo "if_gate_gain300_rel_db = $&if_gate_gain300_rel_db"
echo "if_gain300_rel_db = $&if_gain300_rel_db"
echo "if_node_ff = $&if_node_ff"

* compression
* Each level is one 20 ns transient with the second 100 MHz period as the
* window, gate to load.
set levels = ( 20m 60m 100m 140m 180m 220m 260m 300m 360m 420m 500m )
setplot const
let comp_in  = vector(11)
let comp_out = vector(11)
let level_index = 0
foreach level $levels
  alterparam ain = $level
  reset
  tran 20p 20n 0 20p
  linearize v(ifp) v(ifn) v(gp) v(gn)
  let last   = length(time) - 2
  let start  = last + 1 - 500
  let tone_t = time[start, last]
  let tone_f = 100e6
  let tone_sig = v(ifp)[start, last] - v(ifn)[start, last]
  benches/tone_phasor
  let const.comp_out[const.level_index] = tone_amp
  let level_out = tone_amp
  let tone_sig = v(gp)[start, last] - v(gn)[start, last]
  benches/tone_phasor
  let const.comp_in[const.level_index] = tone_amp
  let level_in = tone_amp
  echo "level $level = $&level_in $&level_out"
  let const.level_index = const.level_index + 1
end
setplot const
benches/compression_point
let if_op1db_v = comp_out_1db
echo "if_op1db_v = $&if_op1db_v"
.endc
