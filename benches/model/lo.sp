* ----------------------------------------------------------------------------
* lo.sp    LO buffer drive at the mixer core
* ----------------------------------------------------------------------------

* The two LO buffers drive the mixer core at one code with no RF. The phasors
* of each buffer output stand in for the buffers in the runs at every code.
* Parameters: vg, rdac, iloi, iloq, cin.

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

XMIX  rfcp  rfcn  lobip lobin lobqp lobqn vg ifmp ifmn 0        mixer_core
XLOI  loip  loin  lobip lobin iloi  vdd  0                      lo_buffer
XLOQ  loqp  loqn  lobqp lobqn iloq  vdd  0                      lo_buffer
Vdd   vdd   0     {vdd}

* ----------------------------------------------------------------------------
* Stand-ins
* ----------------------------------------------------------------------------

* bias outputs
Vib   vdd   vdb   0
Iloi  vdb   iloi  {iloi}
Iloq  vdb   iloq  {iloq}

* gate bias DAC
Vvg   vgs   0     {vg}
Rvg   vgs   vg    {rdac}

* collectors, the pre-amplifier's de-Q resistors
Rcp   rfcp  0     90
Rcn   rfcn  0     90

* IF buffer gates and the route to them
Cmp   ifmp  0     {cin}
Cmn   ifmn  0     {cin}
XWMP  ifmp  0     cparasitic  c=15f
XWMN  ifmn  0     cparasitic  c=15f

XLO   loip  loin  loqp  loqn  lo_drive

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.save v(lobip) v(lobin) v(lobqp) v(lobqn) i(vdd) i(vib)

* The LO drive rises over 0.5 ns, and the phasors at 4 ns lie within 0.1 %
* of those at 6 ns.
.control
tran 0.5p 4n 0 0.5p
linearize v(lobip) v(lobin) v(lobqp) v(lobqn) i(vdd) i(vib)

* last 1 ns, twelve LO periods
let last   = length(time) - 2
let first  = last + 1 - 2000
let tone_t = time[first, last]

* each output, dc and the first three harmonics
foreach node lobip lobin lobqp lobqn
  let tone_sig = v($node)[first, last]
  let dc = mean(tone_sig)
  echo "$node dc = $&dc"
  foreach harmonic 1 2 3
    let tone_f = $harmonic*12e9
    benches/tone_phasor
    echo "$node $harmonic = $&tone_re $&tone_im"
  end
end

let idd_ma = -1e3*(mean(i(vdd)[first, last]) + mean(i(vib)[first, last]))
echo "idd_ma = $&idd_ma"
.endc
