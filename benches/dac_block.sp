bias_dac block bench, VG at every code
* ----------------------------------------------------------------------------
* dac_block.sp    Gate bias DAC levels and string current
* ----------------------------------------------------------------------------

XDAC  c3 c2 c1 c0 vg vdd 0  bias_dac
Vdd   vdd  0  {vdd}

.param code = 0
Vc3   c3  0  {vdd*floor(code/8)}
Vc2   c2  0  {vdd*(floor(code/4) - 2*floor(code/8))}
Vc1   c1  0  {vdd*(floor(code/2) - 2*floor(code/4))}
Vc0   c0  0  {vdd*(code - 2*floor(code/2))}

.control
let step = 0
while step < 16
  alterparam code = $&step
  reset
  op
  let vg_v   = v(vg)
  let idd_ua = -1e6*i(vdd)
  echo "vg_$&step = $&vg_v"
  echo "idd_ua_$&step = $&idd_ua"
  let step = step + 1
end
.endc

.end
