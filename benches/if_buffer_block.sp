IF buffer block testbench
* ----------------------------------------------------------------------------
* if_buffer_block.sp    IF buffer gain, headroom, compression and level loop
* ----------------------------------------------------------------------------

.include benches/harness.sp

.param ibias_scale = 1

* ----------------------------------------------------------------------------
* Bias stand-in
* ----------------------------------------------------------------------------

* bias block IIF sink
* The reference sets n UT ln(8) / R with R an rppd, 50 uA at tt. A PTAT
* voltage across an rppd of the reference's own body follows the same law,
* corner and temperature coefficient included. The bias block's own sink
* strays from this law by up to 10 % at the corners, which ibias_scale covers.
* The sink follows the supply up to its full value, as the bias block does in
* the start-up run below.
Bpt   ptat 0    v = {0.5175*ibias_scale}*(temper + 273.15)/300.15*min(1, v(vdd)/{vdd})
XRPT  ptat pts  0    rppd  w=1u  l=40u  b=0
Vpts  pts  0    0
Fiif  iifs 0    Vpts 1

.include benches/model/if_buffer.sp

* ----------------------------------------------------------------------------
* Level loop and noise
* ----------------------------------------------------------------------------

* loop injection at both ends of the loop
Iinc  0    xifb.control  dc 0  ac 0
Iinl  0    xifb.rlevel   dc 0  ac 0

* thermal voltage at the corner's temperature
But   ut   0    v = 1.380649e-23*(temper + 273.15)/1.602176634e-19

.csparam vdd_full = {vdd}
.save v(xifb.rlevel) v(ut)

.control

* loop gain
* The error amplifier carries RLEVEL to CONTROL and the replica carries
* CONTROL back to RLEVEL. A current at each node in turn gives both
* transfers, since neither path feeds back through the other's source.
alter vin acmag = 0
alter iinl acmag = 1
ac dec 40 1e3 3e9
let loop_amp = v(xifb.control)/v(xifb.rlevel)
set amp_plot = $curplot
alter iinl acmag = 0
alter iinc acmag = 1
ac dec 40 1e3 3e9
let loop_t   = -{$amp_plot}.loop_amp*v(xifb.rlevel)/v(xifb.control)
let loop_mag = mag(loop_t)
let loop_ph  = 180/pi*cph(loop_t)
let if_loop_dc_db = db(loop_mag[0])
let cross = 0
while cross < length(loop_mag) - 1
  if loop_mag[cross + 1] < 1
    break
  end
  let cross = cross + 1
end
let share = log(loop_mag[cross])/(log(loop_mag[cross]) - log(loop_mag[cross + 1]))
let if_loop_ugf_mhz = 1e-6*frequency[cross]*(frequency[cross + 1]/frequency[cross])^share
let if_loop_pm_deg  = 180 + loop_ph[cross] + share*(loop_ph[cross + 1] - loop_ph[cross])
echo "if_loop_dc_db = $&if_loop_dc_db"
echo "if_loop_ugf_mhz = $&if_loop_ugf_mhz"
echo "if_loop_pm_deg = $&if_loop_pm_deg"
alter iinc acmag = 0
alter vin acmag = 1

* output noise from the 1 kohm sources at 200 MHz
* The sources' own share is their thermal noise through the gain from a and b.
op
let kt4 = 4*1.602176634e-19*v(ut)
set kt4 = $&kt4
ac lin 1 200e6 200e6
let gain_200  = mag((v(ifp) - v(ifn))/(v(a) - v(b)))
let source_nv = 1e9*sqrt(2*$kt4*1k)*gain_200
set source_nv = $&source_nv
save all
noise v(ifp, ifn) vin lin 1 200e6 200e6
let if_noise_nv     = 1e9*onoise_spectrum
let if_noise_own_nv = sqrt(if_noise_nv^2 - $source_nv^2)
echo "if_noise_nv = $&if_noise_nv"
echo "if_noise_own_nv = $&if_noise_own_nv"

* start-up from a supply ramp of 1 us, with no tone
alterparam ain = 0
reset
op
let level_op = v(ifp)
set level_op = $&level_op
alter @vdd[pwl] = [ 0 0 1e-6 $&vdd_full ]
tran 2n 4u 0 2n uic
let level_end = v(ifp)[length(v(ifp)) - 1]
let if_start_error_mv = 1e3*(level_end - $level_op)
let settle = 0
let step_index = length(time) - 1
while step_index > 0
  if abs(v(ifp)[step_index] - $level_op) > 0.01*$level_op
    let settle = time[step_index]
    break
  end
  let step_index = step_index - 1
end
let if_start_us = 1e6*settle
echo "if_start_error_mv = $&if_start_error_mv"
echo "if_start_us = $&if_start_us"
.endc

.end
