* ----------------------------------------------------------------------------
* dc.sp    Bias outputs and gate bias at every code
* ----------------------------------------------------------------------------

* Each output of the bias block runs into the diode of the stage that it
* biases. The IF buffer run takes IIF from its own copy of the bias block.
* The DAC's output resistance at each code is the VG response to a
* low-frequency test current.

XBIA  ipre  iloi  iloq  iif   idac  vdd  0             bias
XDAC  code3 code2 code1 code0 idac  vg   vdd  0        bias_dac
Vdd   vdd   0     {vdd}
Vdl   vdl   0     {vdd}

XLD   dpre  dloi  dloq  diif  vdl                      bias_diodes

* current probes
Vpre  ipre  dpre  0
Vloi  iloi  dloi  0
Vloq  iloq  dloq  0
Viif  diif  iif   0

.param code = 0
XCODE code3 code2 code1 code0  code_pins  code={code}
Iprb  0     vg    dc 0  ac 1

.control
let k = 0
while k < 16
  alterparam code = $&k
  reset
  op
  if k = 0
    echo "ipre_a = $&i(vpre)"
    echo "iloi_a = $&i(vloi)"
    echo "iloq_a = $&i(vloq)"
    let idd_ma = -1e3*i(vdd)
    echo "idd_ma = $&idd_ma"
  end
  let vg_dc = v(vg)
  echo "vg_$&k = $&vg_dc"
  ac lin 1 1e3 1e3
  let rdac = mag(v(vg))
  echo "rdac_$&k = $&rdac"
  let k = k + 1
end
.endc
