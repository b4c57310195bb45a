* Rakora RF input match with the LO running, and pre-amplifier stability

.include spice/rakora_top.sp
.include trim/typical_code.sp
.include benches/harness.sp

* ----------------------------------------------------------------------------
* Whole circuit, LO on
* ----------------------------------------------------------------------------

XDUT  rfp rfn loip loin loqp loqn ifp ifn code3 code2 code1 code0 vdd 0  rakora_top

Vdd   vdd  0  {vdd}

* RF, three tones from 100 ohm differential
* The tones sit on a 200 MHz grid for the 5 ns window. The mid-band tone is
* 24.2 GHz, because 24.0 GHz is exactly 2LO and would read the LO leakage as
* a reflection.
* Each set holds no tone whose image about 2LO (48 GHz less the tone) is also
* in the set, because the mixer reflects a tone's image back to the port.
.param arf = 5m
.param fa = 22.0e9
.param fb = 23.0e9
.param fc = 24.2e9
Vra   ra   0     dc 0 ac 0.5 sin(0 {arf} {fa} 0 0 0)
Vrb   rb   ra    sin(0 {arf} {fb} 0 0 0)
Vrc   rfs  rb    sin(0 {arf} {fc} 0 0 0)
Erfn  rfsn 0     rfs 0  -1
Rsp   rfs  rfp   50
Rsn   rfsn rfn   50

* LO, 0 dBm per differential phase from 100 ohm
XLO   loip loin loqp loqn  lo_drive

* code pins
XCODE code3 code2 code1 code0  code_pins  code={code}

* IF load
XIFL  ifp ifn  if_load

* ----------------------------------------------------------------------------
* Pre-amplifier alone, four 50 ohm ports
* ----------------------------------------------------------------------------

XPRE  prp prn pcp pcn pipre vdd 0  preamp
XBIA  pipre piloi piloq piif pidac vdd 0  bias
Vloi  piloi 0  0.6
Vloq  piloq 0  0.6
Vif   piif  0  0.6
Vdac  pidac 0  0.6

Vp1   prp  0    dc 0 ac 0  portnum 1 z0 50
Vp2   prn  0    dc 0 ac 0  portnum 2 z0 50
Cb3   pcp  pb3  100p
Vp3   pb3  0    dc 0 ac 0  portnum 3 z0 50
Cb4   pcn  pb4  100p
Vp4   pb4  0    dc 0 ac 0  portnum 4 z0 50

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control

* stability of the pre-amplifier's own two-port
sp dec 40 1g 100g
benches/preamp_mu
echo "mu_diff_min = $&mu_diff_min"
echo "mu_cm_min = $&mu_cm_min"
echo "mu_min = $&mu_min"

* match with the LO off, switches static at VG
save v(rfp) v(rfn) v(rfs) v(rfsn)
ac lin 41 22g 26g
let zoff = (v(rfp) - v(rfn))/((v(rfs) - v(rfp) - v(rfsn) + v(rfn))/100)
let s11_lo_off_db = vecmax(db((zoff - 100)/(zoff + 100)))
echo "s11_lo_off_db = $&s11_lo_off_db"

* match with the LO on, two runs of three tones
* The LO rises over 0.5 ns, so 1.5 ns settles the port before the 5 ns window.
save v(rfp) v(rfn) v(rfs) v(rfsn)
tran 1p 6.5n 0 1p
linearize v(rfp) v(rfn) v(rfs) v(rfsn)
let last    = length(time) - 2
let first   = last + 1 - 5000
let tone_t  = time[first, last]
let port_v  = v(rfp)[first, last] - v(rfn)[first, last]
let port_i  = (v(rfs)[first, last] - v(rfp)[first, last] - v(rfsn)[first, last] + v(rfn)[first, last])/100
let port_z0 = 100
let tone_f  = 22e9
benches/port_gamma
set s11_22g_db = $&gamma_db
let tone_f  = 23e9
benches/port_gamma
set s11_23g_db = $&gamma_db
let tone_f  = 24.2e9
benches/port_gamma
set s11_24g_db = $&gamma_db

alterparam fa = 24.6e9
alterparam fb = 25.0e9
alterparam fc = 26.0e9
reset
tran 1p 6.5n 0 1p
linearize v(rfp) v(rfn) v(rfs) v(rfsn)
let last    = length(time) - 2
let first   = last + 1 - 5000
let tone_t  = time[first, last]
let port_v  = v(rfp)[first, last] - v(rfn)[first, last]
let port_i  = (v(rfs)[first, last] - v(rfp)[first, last] - v(rfsn)[first, last] + v(rfn)[first, last])/100
let port_z0 = 100
let tone_f  = 24.6e9
benches/port_gamma
set s11_24g6_db = $&gamma_db
let tone_f  = 25e9
benches/port_gamma
set s11_25g_db = $&gamma_db
let tone_f  = 26e9
benches/port_gamma
set s11_26g_db = $&gamma_db

* Each tone's figure is kept in a shell variable, because every analysis
* makes a new current plot.
let s11_all = vector(6)
let s11_all[0] = $s11_22g_db
let s11_all[1] = $s11_23g_db
let s11_all[2] = $s11_24g_db
let s11_all[3] = $s11_24g6_db
let s11_all[4] = $s11_25g_db
let s11_all[5] = $s11_26g_db
let s11_db = vecmax(s11_all)
echo "s11_22g_db = $s11_22g_db"
echo "s11_23g_db = $s11_23g_db"
echo "s11_24g_db = $s11_24g_db"
echo "s11_24g6_db = $s11_24g6_db"
echo "s11_25g_db = $s11_25g_db"
echo "s11_26g_db = $s11_26g_db"
echo "s11_db = $&s11_db"
.endc

.end
