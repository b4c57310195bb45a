* port_gamma check with known loads on a 100 ohm differential port
.param rload = 300
Vs   sp  0   sin(0 5m 22e9 0 0 0)
Es   sn  0   sp 0 -1
Rsp  sp  pp  50
Rsn  sn  pn  50
Rl   pp  pn  {rload}
Vc   cp  0   sin(0 5m 22e9 0 0 0)
Ec   cn  0   cp 0 -1
Rcp  cp  qp  50
Rcn  cn  qn  50
Rq   qp  qn  100
Cq   qp  qn  0.1p
.control
tran 1p 2n 0 1p
linearize v(pp) v(pn) v(sp) v(sn) v(qp) v(qn) v(cp) v(cn)
let last  = length(time) - 2
let first = last + 1 - 1000
let tone_t  = time[first, last]
let tone_f  = 22e9
let port_z0 = 100
let port_v  = v(pp)[first, last] - v(pn)[first, last]
let port_i  = (v(sp)[first, last] - v(pp)[first, last] - v(sn)[first, last] + v(pn)[first, last])/100
benches/port_gamma
let zre_high = real(gamma_z)
let db_high  = gamma_db
let port_v  = v(qp)[first, last] - v(qn)[first, last]
let port_i  = (v(cp)[first, last] - v(qp)[first, last] - v(cn)[first, last] + v(qn)[first, last])/100
benches/port_gamma
let zim_cap = imag(gamma_z)
echo "zre_high = $&zre_high"
echo "db_high = $&db_high"
echo "zim_cap = $&zim_cap"
alterparam rload = 33.333
reset
tran 1p 2n 0 1p
linearize v(pp) v(pn) v(sp) v(sn)
let last  = length(time) - 2
let first = last + 1 - 1000
let tone_t  = time[first, last]
let tone_f  = 22e9
let port_z0 = 100
let port_v  = v(pp)[first, last] - v(pn)[first, last]
let port_i  = (v(sp)[first, last] - v(pp)[first, last] - v(sn)[first, last] + v(pn)[first, last])/100
benches/port_gamma
let zre_low = real(gamma_z)
let db_low  = gamma_db
echo "zre_low = $&zre_low"
echo "db_low = $&db_low"
.endc
.end
