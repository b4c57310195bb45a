* ----------------------------------------------------------------------------
* harness.sp    Shared drives, loads and stand-ins
* ----------------------------------------------------------------------------

* LO, 0 dBm per differential phase from 100 ohm
* Each phase rises over 0.5 ns, because a cosine that starts at its peak
* steps the LO buffer's input coupling, and its gate feed takes about 5 ns
* to recover.
.subckt lo_drive LOIP LOIN LOQP LOQN alo=0.4472
Blip  slip 0  v = {alo}*min(time/0.5n, 1)*sin(2*pi*12e9*time)
Blin  slin 0  v = -{alo}*min(time/0.5n, 1)*sin(2*pi*12e9*time)
Blqp  slqp 0  v = {alo}*min(time/0.5n, 1)*cos(2*pi*12e9*time)
Blqn  slqn 0  v = -{alo}*min(time/0.5n, 1)*cos(2*pi*12e9*time)
Rlip  slip LOIP  50
Rlin  slin LOIN  50
Rlqp  slqp LOQP  50
Rlqn  slqn LOQN  50
.ends lo_drive

* code pins, CMOS levels through 1 kohm
.subckt code_pins CODE3 CODE2 CODE1 CODE0 code=0
Vc3   sc3  0  {vdd*floor(code/8)}
Vc2   sc2  0  {vdd*(floor(code/4) - 2*floor(code/8))}
Vc1   sc1  0  {vdd*(floor(code/2) - 2*floor(code/4))}
Vc0   sc0  0  {vdd*(code - 2*floor(code/2))}
Rc3   sc3  CODE3  1k
Rc2   sc2  CODE2  1k
Rc1   sc1  CODE1  1k
Rc0   sc0  CODE0  1k
.ends code_pins

* IF load, 2 kohm differential and 0.3 pF a side
.subckt if_load IFP IFN
Rif   IFP  IFN  2k  noisy=0
Cifp  IFP  0    0.3p
Cifn  IFN  0    0.3p
.ends if_load

* bias outputs, each into the diode of the stage that it biases
.subckt bias_diodes IPRE ILOI ILOQ IIF VDD
XQ1   IPRE  IPRE  QE   0    npn13G2       Nx=1                                                   $ pre-amplifier reference diode
XRE   QE    0     0         rppd          w=12u  l=0.5u   b=0                                      $ 17 ohm ballast, as in the pre-amplifier
XNI   ILOI  ILOI  0    0    sg13_lv_nmos  w=16u  l=1u     ng=8  as=2.4p ad=2.4p ps=20u  pd=20u   $ LO buffer tail diode
XNQ   ILOQ  ILOQ  0    0    sg13_lv_nmos  w=16u  l=1u     ng=8  as=2.4p ad=2.4p ps=20u  pd=20u   $ LO buffer tail diode
XPF   IIF   IIF   VDD  VDD  sg13_lv_pmos  w=4u   l=0.5u   ng=1  as=1.1p ad=1.1p ps=8.6u pd=8.6u  $ IF buffer tail diode
.ends bias_diodes

* gate bias DAC stand-in
* A PTAT 30 uA runs down a string into a diode-connected copy of one switch,
* as the product's DAC does, so VG follows the switch threshold.
.subckt gate_bias_replica VG code=8
Bdac  0     VG    i = 30u*(temper + 273.15)/300.15
XRS   VG    rep   0  rppd          w=1u   l={max(code, 0.05)*2u}  b=0                     $ 15 mV a step at tt
XMR   rep   rep   0  0  sg13_lv_nmos  w=16u  l=0.13u  ng=8  as=3.04p  ad=3.64p  ps=19u  pd=23.6u
.ends gate_bias_replica
