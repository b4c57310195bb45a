* ----------------------------------------------------------------------------
* dc.sp    Bias outputs and gate bias at every code
* ----------------------------------------------------------------------------

* Each output of the bias block runs into the diode of the stage that it
* biases, on a supply of its own, so the main supply carries the bias block
* and the DAC alone. A second copy takes 0.1 uA out of VG, which gives the
* source resistance that restores VG after the LO's start-up charge.

Vdd   vdd   0     {vdd}
Vdl   vdl   0     {vdd}

XBIA  ipre  iloi  iloq  iif   idac  vdd  0    bias
XLDS  dpre  dloi  dloq  iif   vdl        bias_diodes
Vidac idac  idacl 0
XDAC  c3    c2    c1    c0    idacl vg   vdd  0    bias_dac

* current probes
Vpre  ipre  dpre  0
Vloi  iloi  dloi  0
Vloq  iloq  dloq  0

XBIR  ipr   ilir  ilqr  iifr  idar  vdl  0    bias
XLDR  ipr   ilir  ilqr  iifr  vdl        bias_diodes
XDAR  c3    c2    c1    c0    idar  vgr  vdl  0    bias_dac
Ipull vgr   0     0.1u

.nodeset v(xbia.ng)=0.35 v(xbia.pg)=0.7 v(xbir.ng)=0.35 v(xbir.pg)=0.7

* code pins
.param code = 0
Vc3   c3    0     {vdd*floor(code/8)}
Vc2   c2    0     {vdd*(floor(code/4) - 2*floor(code/8))}
Vc1   c1    0     {vdd*(floor(code/2) - 2*floor(code/4))}
Vc0   c0    0     {vdd*(code - 2*floor(code/2))}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
let vg_code   = vector(16)
let rout_code = vector(16)
let step = 0
while step < 16
  alterparam code = $&step
  reset
  op
  let vg_code[step]   = v(vg)
  let rout_code[step] = (v(vg) - v(vgr))/0.1e-6
  let vg_v   = v(vg)
  let rdac   = rout_code[step]
  echo "vg_$&step = $&vg_v"
  echo "rdac_$&step = $&rdac"
  let step = step + 1
end

* bias outputs, the same at every code
let ipre_a = i(vpre)
let iloi_a = i(vloi)
let iloq_a = i(vloq)
let idd_ma = -1e3*i(vdd)
echo "ipre_a = $&ipre_a"
echo "iloi_a = $&iloi_a"
echo "iloq_a = $&iloq_a"
echo "idd_ma = $&idd_ma"

* string current and headroom
let idac_ua      = 1e6*i(vidac)
let top_margin_v = v(vdd) - v(idacl)
let vrep_v       = v(xdac.t0)

* steps
let steps       = vg_code[1,15] - vg_code[0,14]
let step_mv     = 1e3*(vg_code[15] - vg_code[0])/15
let step_min_mv = 1e3*vecmin(steps)
let step_max_mv = 1e3*vecmax(steps)
let vg_rout_max_kohm = vecmax(rout_code)/1e3

echo "idac_ua = $&idac_ua"
echo "vrep_v = $&vrep_v"
echo "step_mv = $&step_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "top_margin_v = $&top_margin_v"
echo "vg_rout_max_kohm = $&vg_rout_max_kohm"
.endc
