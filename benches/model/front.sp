* ----------------------------------------------------------------------------
* front.sp    Pre-amplifier and mixer core at one code
* ----------------------------------------------------------------------------

* The bias output and the gate bias DAC are stand-ins valued from the DC run
* at the same corner, the LO buffer outputs are sources built from the LO
* run's phasors, and the IF buffer is its input capacitance.

* LO buffer output, dc and three harmonics of 12 GHz (amplitude, sine phase)
* The LO rises over 0.5 ns, because a sine that starts at full amplitude kicks
* the switch gates off their bias, which then returns over several ns.
.subckt lo_output OUT dc=0 a1=0 p1=0 a2=0 p2=0 a3=0 p3=0
B1  OUT  0  v = {dc} + min(time/0.5n, 1)*({a1}*sin(2*pi*12e9*time + {p1}*pi/180)
+                                        + {a2}*sin(2*pi*24e9*time + {p2}*pi/180)
+                                        + {a3}*sin(2*pi*36e9*time + {p3}*pi/180))
.ends lo_output

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

XPRE  rfp   rfn   rfcp  rfcn  ipre  vdd  0                      preamp
XMIX  rfcp  rfcn  lobip lobin lobqp lobqn vg ifmp ifmn 0        mixer_core
Vdd   vdd   0     {vdd}

* ----------------------------------------------------------------------------
* Stand-ins
* ----------------------------------------------------------------------------

* bias output
Vib   vdd   vdb   0
Ipre  vdb   ipre  {ipre}

* gate bias DAC
Vvg   vgs   0     {vg}
Rvg   vgs   vg    {rdac}

* IF buffer gates and the route to them
Cmp   ifmp  0     {cin}
Cmn   ifmn  0     {cin}
XWMP  ifmp  0     cparasitic  c=15f
XWMN  ifmn  0     cparasitic  c=15f

* LO buffer outputs
* The buffers' outputs are tank voltages held by the mixer core's own load, so
* sources with no impedance give back the LO run's waveform at the gates.
XLIP  lobip  lo_output  dc={lobip_dc} a1={lobip_a1} p1={lobip_p1} a2={lobip_a2} p2={lobip_p2} a3={lobip_a3} p3={lobip_p3}
XLIN  lobin  lo_output  dc={lobin_dc} a1={lobin_a1} p1={lobin_p1} a2={lobin_a2} p2={lobin_p2} a3={lobin_a3} p3={lobin_p3}
XLQP  lobqp  lo_output  dc={lobqp_dc} a1={lobqp_a1} p1={lobqp_p1} a2={lobqp_a2} p2={lobqp_p2} a3={lobqp_a3} p3={lobqp_p3}
XLQN  lobqn  lo_output  dc={lobqn_dc} a1={lobqn_a1} p1={lobqn_p1} a2={lobqn_a2} p2={lobqn_p2} a3={lobqn_a3} p3={lobqn_p3}

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

* RF from 100 ohm differential, 24.1 GHz and, for the small-signal runs, 24.3 GHz
Vrp1  rp1   0     sin(0 {arf} 24.1e9 0 0 0)
Vrp2  rfsp  rp1   sin(0 {arf300} 24.3e9 0 0 0)
Vrn1  rn1   0     sin(0 {arf} 24.1e9 0 0 180)
Vrn2  rfsn  rn1   sin(0 {arf300} 24.3e9 0 0 180)
Rsp   rfsp  rfp   50
Rsn   rfsn  rfn   50

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* The window, 1.5 to 7 ns, holds no whole period of the IF tones, so the
* phasors come from a least-squares fit of the written waveforms.
.save v(rfp) v(rfn) v(rfcp) v(rfcn) v(ifmp) v(ifmn) v(vg) i(vdd) i(vib)

.control
tran 0.5p 7n 0 0.5p
linearize v(rfp) v(rfn) v(rfcp) v(rfcn) v(ifmp) v(ifmn) v(vg) i(vdd) i(vib)

let rf  = v(rfp) - v(rfn)
let rfc = v(rfcp) - v(rfcn)
let ifm = v(ifmp) - v(ifmn)
wrdata front.dat rf rfc ifm

* supply, less the bias stand-in, and gate bias over the window
let first  = 3000
let last   = length(time) - 1
let idd_ma = -1e3*(mean(i(vdd)[first, last]) + mean(i(vib)[first, last]))
let vg_v   = mean(v(vg)[first, last])
echo "idd_ma = $&idd_ma"
echo "vg_v = $&vg_v"
.endc
