* ----------------------------------------------------------------------------
* if_buffer.sp    IF buffer gain, input load and compression
* ----------------------------------------------------------------------------

* The mixer core is a 1 kohm source a side. The bias block is the real one
* on a supply of its own, so IIF is the current that it sinks from this
* buffer's reference, and its other outputs run into resistors.

XIFB  gp    gn    ifp   ifn   iif   vdd  0    if_buffer
XIFL  ifp   ifn   if_load
XWOP  ifp   0     cparasitic  c=20f
XWON  ifn   0     cparasitic  c=20f
Vdd   vdd   0     {vdd}

* bias
XBIA  bpre  bloi  bloq  iif   bdac  vdb  0    bias
Vdb   vdb   0     {vdd}
Rpre  bpre  0     1k
Rloi  bloi  0     1k
Rloq  bloq  0     1k
Rdac  bdac  0     1k

* gate current probes
Vgp   inp   gp    0
Vgn   inn   gn    0

* mixer output
.param ain = 20m
Vin   sin   0     dc 0  ac 1  sin(0 {ain} 100e6)
Ein1  a     0     sin 0   0.5
Ein2  b     0     sin 0  -0.5
Rsp   a     inp   1k
Rsn   b     inn   1k

.save v(ifp) v(ifn) v(gp) v(gn) i(vdd) i(vgp) i(vgn)

.control

* operating point
op
let offset_mv = 1e3*(v(ifp) - v(ifn))
let idd_ma    = -1e3*i(vdd)
echo "offset_mv = $&offset_mv"
echo "idd_ma = $&idd_ma"

* gain and gate load
ac lin 3 100e6 300e6
let gain = (v(ifp) - v(ifn))/(v(gp) - v(gn))
let gain100   = mag(gain[0])
let gain300   = mag(gain[2])
let cin_ff    = 1e15*0.5*(imag(i(vgp)[0]/v(gp)[0]) + imag(i(vgn)[0]/v(gn)[0]))/(2*pi*frequency[0])
echo "gain100 = $&gain100"
echo "gain300 = $&gain300"
echo "cin_ff = $&cin_ff"

* compression
* Each level is one 20 ns transient with the second 100 MHz period as the
* window, gate to load.
let level = 0
foreach amplitude 20m 150m 300m 500m
  alterparam ain = $amplitude
  reset
  tran 20p 20n 0 20p
  linearize v(ifp) v(ifn) v(gp) v(gn)
  let last     = length(time) - 2
  let first    = last + 1 - 500
  let tone_t   = time[first, last]
  let tone_f   = 100e6
  let tone_sig = v(gp)[first, last] - v(gn)[first, last]
  benches/tone_phasor
  let level_in = tone_amp
  let tone_sig = v(ifp)[first, last] - v(ifn)[first, last]
  benches/tone_phasor
  echo "level $amplitude = $&level_in $&tone_amp"
end
.endc
