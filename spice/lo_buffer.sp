* ----------------------------------------------------------------------------
* lo_buffer.sp    12 GHz LO buffer, tuned differential pair
* ----------------------------------------------------------------------------

* lumped coils
* The coil models are read here as well, because signoff's schematic reader
* does not look in the [spice] include list for the subcircuits that a block uses.
.include ../models/coil.sp

.subckt lo_buffer INP INN OUTP OUTN IBIAS VDD VSS

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------

* termination
XR1   INP    INN    VSS  rppd          w=8u    l=2.8u  b=0   $ 100 ohm differential, matches the LO source

* coupling
XC1   GATEP  INP    cap_cmim           w=14u   l=14u         $ 290 fF, six times the pair gate
XC2   GATEN  INN    cap_cmim           w=14u   l=14u         $ as XC1
XC3   INP    VSS    cparasitic         c=29f                 $ bottom plate of XC1
XC4   INN    VSS    cparasitic         c=29f                 $ bottom plate of XC2

* gate feed
XR2   GBIAS  GATEP  VSS  rppd          w=1u    l=19u   b=0   $ 5 kohm, ten times the gate reactance
XR3   GBIAS  GATEN  VSS  rppd          w=1u    l=19u   b=0   $ as XR2

* ----------------------------------------------------------------------------
* Pair and tank
* ----------------------------------------------------------------------------

* pair
XM1   OUTN   GATEP  TAIL   VSS  sg13_lv_nmos  w=24u  l=0.13u  ng=12  as=3.5p  ad=3.5p  ps=30u  pd=30u   $ 0.75 mA near 0.64 V, steers fully on 0.37 V
XM2   OUTP   GATEN  TAIL   VSS  sg13_lv_nmos  w=24u  l=0.13u  ng=12  as=3.5p  ad=3.5p  ps=30u  pd=30u   $ as XM1

* loads
XL1   VDD    OUTP   coil12             l=2.07n               $ 12 GHz with about 85 fF a side
XL2   VDD    OUTN   coil12             l=2.07n               $ as XL1
XR4   VDD    OUTP   VSS  rppd          w=2u    l=6.6u  b=0   $ 890 ohm, with the coil and gate loss gives Rp near 475 ohm
XR5   VDD    OUTN   VSS  rppd          w=2u    l=6.6u  b=0   $ as XR4
XC6   OUTP   VSS    cparasitic         c=10f                 $ drain wiring to the mixer core
XC7   OUTN   VSS    cparasitic         c=10f                 $ as XC6

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* tail mirror
XM3   IBIAS  IBIAS  VSS    VSS  sg13_lv_nmos  w=16u  l=1u     ng=8   as=2.4p  ad=2.4p  ps=20u  pd=20u   $ 150 uA reference
XM4   TAIL   IBIAS  VSS    VSS  sg13_lv_nmos  w=160u l=1u     ng=80  as=24p   ad=24p   ps=200u pd=200u  $ ratio 10, Vdsat near 0.12 V

* replica feed
XM5   PMIR   IBIAS  VSS    VSS  sg13_lv_nmos  w=4u   l=1u     ng=2   as=0.6p  ad=0.6p  ps=6u   pd=6u     $ ratio 1/4, 37.5 uA
XM6   PMIR   PMIR   VDD    VDD  sg13_lv_pmos  w=16u  l=0.5u   ng=8   as=2.4p  ad=2.4p  ps=20u  pd=20u   $ wide for a low Vdsat at 1.08 V
XM7   GBIAS  PMIR   VDD    VDD  sg13_lv_pmos  w=16u  l=0.5u   ng=8   as=2.4p  ad=2.4p  ps=20u  pd=20u   $ as XM6

* replica half circuit
* The gate bias is one pair Vgs above the intended tail voltage, so the tail
* keeps its Vds as the threshold moves over the corners.
XM8   GBIAS  GBIAS  RTAIL  VSS  sg13_lv_nmos  w=1.2u l=0.13u  ng=1   as=0.2p  ad=0.2p  ps=2.5u pd=2.5u  $ pair density at 37.5 uA
XR6   RTAIL  VSS    VSS  rppd          w=1u    l=22.4u b=0   $ 5.9 kohm, 0.22 V tail at tt
XC5   GBIAS  VSS    cap_cmim           w=20u   l=20u         $ 600 fF, bottom plate on VSS

.ends lo_buffer
