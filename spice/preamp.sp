* ----------------------------------------------------------------------------
* preamp.sp    Differential 24 GHz pre-amplifier
* ----------------------------------------------------------------------------

* lumped coils
* The coil models are read here as well, because signoff's schematic reader
* does not look in the [spice] include list for the subcircuits that a block uses.
.include ../models/coil.sp

.subckt preamp RFP RFN RFCP RFCN IPRE VDD VSS

* ----------------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------------

* reference diode
XQ0   IPRE  b0    e0    VSS  npn13G2  Nx=1                 $ 0.44 mA
XR0   e0    VSS   VSS   rppd  w=12u  l=0.5u  b=0           $ 17 ohm ballast, sets 3.5 mA a side

* XRB0 is eight times a base feed resistor, so the reference base sees the same
* drop as the pair bases and the ratio holds when beta falls at slow_hot.
XRB0  IPRE  b0    VSS   rppd  w=1u  l=30.5u  b=0           $ 8 kohm, mirror ratio times XRBP

* RF ground for the feed
XC0   IPRE  VSS   cap_cmim  w=25u  l=25u                   $ 0.94 pF, isolates the two feeds
XP0   IPRE  VSS   cparasitic  c=90f                        $ bottom plate, 10%

* base feed
XRBP  IPRE  bp    VSS   rppd  w=2u  l=7.2u  b=0            $ 1 kohm
XRBN  IPRE  bn    VSS   rppd  w=2u  l=7.2u  b=0            $ same as XRBP

* ----------------------------------------------------------------------------
* Input match
* ----------------------------------------------------------------------------

* The coil comes first and the coupling cap's bottom plate faces the base, so
* the pin carries no shunt. A shunt at the pin made an L-match whose series arm
* resonated near 20 GHz, and the gain fell by 1 dB/GHz across the band.

* base coils
XLBP  RFP   gp    coil24  l=0.55n                          $ series arm, centres the match at 24 GHz
XLBN  RFN   gn    coil24  l=0.55n                          $ same as XLBP

* coupling
XCIP  gp    bp    cap_cmim  w=13.4u  l=13.4u               $ 0.27 pF
XCIN  gn    bn    cap_cmim  w=13.4u  l=13.4u               $ same as XCIP
XPIP  bp    VSS   cparasitic  c=27f                        $ bottom plate, 10%
XPIN  bn    VSS   cparasitic  c=27f                        $ same as XPIP
XPBP  bp    VSS   cparasitic  c=10f                        $ base wiring
XPBN  bn    VSS   cparasitic  c=10f                        $ base wiring

* added input capacitance
XCXP  bp    ep    cap_cmim  w=2.7u  l=2.7u                 $ 11 fF
XCXN  bn    en    cap_cmim  w=2.7u  l=2.7u                 $ same as XCXP
XPXP  ep    VSS   cparasitic  c=1.1f                       $ bottom plate, 10%
XPXN  en    VSS   cparasitic  c=1.1f                       $ bottom plate, 10%

* ----------------------------------------------------------------------------
* Pair
* ----------------------------------------------------------------------------

* Nx = 10 holds rb near 12 ohm, against 19 ohm at Nx = 6. Its thermal noise
* and its rise at 105 C set most of the noise figure at slow_hot.
XQ1   RFCP  bp    ep    VSS  npn13G2  Nx=10                $ 0.35 mA per emitter
XQ2   RFCN  bn    en    VSS  npn13G2  Nx=10                $ same as XQ1

* degeneration
XLEP  ep    sp    coil24  l=0.15n                          $ sets the gain, Z_load / (w Le)
XLEN  en    sn    coil24  l=0.15n                          $ same as XLEP
XREP  sp    VSS   VSS   rppd  w=60u  l=0.5u  b=0           $ 3.3 ohm ballast
XREN  sn    VSS   VSS   rppd  w=60u  l=0.5u  b=0           $ same as XREP

* neutralisation
* The caps are about half of Cmu. The rest of Cmu carries part of the
* collector's resistive load to the base, which lifts the input's real part
* without a resistor's noise.
XCNP  bp    RFCN  cap_cmim  w=2.4u  l=2.4u                 $ 8.9 fF
XCNN  bn    RFCP  cap_cmim  w=2.4u  l=2.4u                 $ same as XCNP
XPNP  RFCN  VSS   cparasitic  c=0.9f                       $ bottom plate, 10%
XPNN  RFCP  VSS   cparasitic  c=0.9f                       $ bottom plate, 10%

* ----------------------------------------------------------------------------
* Collector loads
* ----------------------------------------------------------------------------

XLCP  VDD   RFCP  coil24  l=0.50n                          $ collector tank
XLCN  VDD   RFCN  coil24  l=0.50n                          $ same as XLCP
XRDP  VDD   RFCP  VSS   rppd  w=8u  l=3.43u  b=0           $ 120 ohm de-Q, 12.7 dB at tt with the LO on, NF under 12 dB at slow_hot
XRDN  VDD   RFCN  VSS   rppd  w=8u  l=3.43u  b=0           $ same as XRDP
XPCP  RFCP  VSS   cparasitic  c=15f                        $ collector wiring
XPCN  RFCN  VSS   cparasitic  c=15f                        $ collector wiring

.ends preamp
