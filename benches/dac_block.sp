* bias_dac block bench
XDAC c3 c2 c1 c0 vg vdd 0 bias_dac
Vdd vdd 0 {vdd}
.param code=0
Vc3 c3 0 {vdd*floor(code/8)}
Vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc0 c0 0 {vdd*(code-2*floor(code/2))}
.control
let k = 0
while k < 16
  alterparam code = $&k
  reset
  op
  let v = v(vg)
  let i = -i(vdd)*1e6
  echo "vg_$&k = $&v  idd_ua = $&i"
  let k = k + 1
end
.endc
.end
