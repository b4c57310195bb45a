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
XC1   GATEP  INP    cap_cmim           w=17u   l=17u         $ 430 fF
XC2   GATEN  INN    cap_cmim           w=17u   l=17u         $ as XC1
XC3   INP    VSS    cparasitic         c=43f                 $ bottom plate of XC1
XC4   INN    VSS    cparasitic         c=43f                 $ bottom plate of XC2

* gate feed
XR2   GBIAS  GATEP  VSS  rppd          w=1u    l=19u   b=0   $ 5 kohm, ten times the gate reactance
XR3   GBIAS  GATEN  VSS  rppd          w=1u    l=19u   b=0   $ as XR2

* ----------------------------------------------------------------------------
* Pair and tank
* ----------------------------------------------------------------------------

* pair
XM1   OUTN   GATEP  TAIL   VSS  sg13_lv_nmos  w=64u  l=0.13u  ng=32  as=9.3p  ad=9.3p  ps=80u  pd=80u   $ 14 uA/um at balance
XM2   OUTP   GATEN  TAIL   VSS  sg13_lv_nmos  w=64u  l=0.13u  ng=32  as=9.3p  ad=9.3p  ps=80u  pd=80u   $ as XM1

* neutralization
* Each cap carries the opposite drain to the gate, so the pair's Cgd no longer
* loads the input with its Miller multiple.
XC8   OUTP   GATEP  cap_cmim           w=3.6u  l=3.6u        $ 20 fF, near Cgd
XC9   OUTN   GATEN  cap_cmim           w=3.6u  l=3.6u        $ as XC8
XC11  GATEP  VSS    cparasitic         c=2f                  $ bottom plate of XC8
XC12  GATEN  VSS    cparasitic         c=2f                  $ bottom plate of XC9

* loads
XL1   VDD    OUTP   coil12             l=1.37n               $ 12 GHz with about 130 fF a side
XL2   VDD    OUTN   coil12             l=1.37n               $ as XL1
XR4   VDD    OUTP   VSS  rppd          w=2u    l=17u   b=0   $ 2.2 kohm, Rp near 700 ohm with the coil and gate loss
XR5   VDD    OUTN   VSS  rppd          w=2u    l=17u   b=0   $ as XR4
XC6   OUTP   VSS    cparasitic         c=10f                 $ drain wiring to the mixer core
XC7   OUTN   VSS    cparasitic         c=10f                 $ as XC6

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* tail mirror
XM3   IBIAS  IBIAS  VSS    VSS  sg13_lv_nmos  w=16u  l=1u     ng=8   as=2.4p  ad=2.4p  ps=20u  pd=20u   $ 150 uA, flat over temperature
XM4   TAIL   IBIAS  VSS    VSS  sg13_lv_nmos  w=208u l=1u     ng=104 as=31.2p ad=31.2p ps=260u pd=260u  $ ratio 13

* replica half circuit
* The divider puts the tail at 0.8 (VDD - Vgs), so the tail rises with the
* supply and holds the pair's peak Vds under 1.5 V at 1.32 V, while at
* 1.08 V it still leaves the tail mirror about 0.3 V.
XR7   VDD    GBIAS  VSS  rppd          w=1u    l=6u    b=0   $ 1.7 kohm
XM8   GBIAS  GBIAS  RTAIL  VSS  sg13_lv_nmos  w=3.6u l=0.13u  ng=2   as=0.5p  ad=0.5p  ps=5.4u pd=5.4u  $ pair density at 60 uA
XR6   RTAIL  VSS    VSS  rppd          w=1u    l=26u   b=0   $ 6.8 kohm
XC5   GBIAS  VSS    cap_cmim           w=20u   l=20u         $ 600 fF, bottom plate on VSS

.ends lo_buffer
