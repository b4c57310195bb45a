if_buffer block bench, gain and output level
* ----------------------------------------------------------------------------
* if_buffer_block.sp    IF buffer gain, bandwidth and output level
* ----------------------------------------------------------------------------

.include benches/harness.sp

XIFB  inp inn ifp ifn iif vdd 0  if_buffer
XIFL  ifp ifn  if_load
Vdd   vdd  0  {vdd}

* PTAT stand-in for the bias block
Biif  iif  0  i = 50u*(273.15 + temper)/300.15

* mixer output, about 1 kohm a side
Vin   sin  0   dc 0 ac 1
Ein1  a    0   sin 0  0.5
Ein2  b    0   sin 0 -0.5
Rsp   a    inp 1k
Rsn   b    inn 1k

.control
op
let if_level_v = v(ifp)
let if_tail_v  = v(xifb.tail)
let if_idd_ma  = -1e3*i(vdd)
echo "if_level_v = $&if_level_v"
echo "if_tail_v = $&if_tail_v"
echo "if_idd_ma = $&if_idd_ma"

ac dec 20 10e6 10e9
let gdiff = db((v(ifp) - v(ifn))/(v(inp) - v(inn)))
meas ac g100 find gdiff at=100e6
meas ac g300 find gdiff at=300e6
.endc

.end
