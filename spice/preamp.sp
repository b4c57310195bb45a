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
XQ0   IPRE  b0    e0    VSS  npn13G2  Nx=1                 $ 0.44 mA, near the pair's density per emitter
XR0   e0    VSS   VSS   rppd  w=4u  l=0.64u  b=0           $ 59 ohm ballast, sets 3.5 mA a side

* XRB0 is eight times a base feed resistor, so the reference base sees the same
* drop as the pair bases and the ratio holds when beta falls at slow_hot.
XRB0  IPRE  b0    VSS   rppd  w=1u  l=15.25u  b=0          $ 4 kohm, mirror ratio times XRBP

* RF ground for the feed
XC0   IPRE  VSS   cap_cmim  w=25u  l=25u                   $ 0.94 pF, isolates the two feeds
XP0   IPRE  VSS   cparasitic  c=90f                        $ bottom plate, 10%

* base feed
XRBP  IPRE  gp    VSS   rppd  w=2u  l=3.6u  b=0            $ 500 ohm, light shunt on the 50 ohm node
XRBN  IPRE  gn    VSS   rppd  w=2u  l=3.6u  b=0            $ same as XRBP

* ----------------------------------------------------------------------------
* Input match
* ----------------------------------------------------------------------------

* coupling
XCIP  RFP   gp    cap_cmim  w=18u  l=18u                   $ 0.49 pF, -13 ohm at 24 GHz
XCIN  RFN   gn    cap_cmim  w=18u  l=18u                   $ same as XCIP
XPIP  RFP   VSS   cparasitic  c=50f                        $ bottom plate, shunt arm of the match
XPIN  RFN   VSS   cparasitic  c=50f                        $ same as XPIP

* base coils
XLBP  gp    bp    coil24  l=0.83n                          $ series arm, centres the match at 24 GHz
XLBN  gn    bn    coil24  l=0.83n                          $ same as XLBP
XPBP  bp    VSS   cparasitic  c=10f                        $ base wiring
XPBN  bn    VSS   cparasitic  c=10f                        $ base wiring

* added input capacitance
* The fixed cap lowers the input Q and dilutes the corner spread of Cpi, which
* alone moved S11 past -10 dB at slow_hot and fast_hot.
XCXP  bp    ep    cap_cmim  w=4.5u  l=4.5u                 $ 31 fF, about two thirds of Cpi
XCXN  bn    en    cap_cmim  w=4.5u  l=4.5u                 $ same as XCXP
XPXP  ep    VSS   cparasitic  c=3f                         $ bottom plate, 10%
XPXN  en    VSS   cparasitic  c=3f                         $ bottom plate, 10%

* ----------------------------------------------------------------------------
* Pair
* ----------------------------------------------------------------------------

XQ1   RFCP  bp    ep    VSS  npn13G2  Nx=6                 $ 0.58 mA per emitter, Vbe fits IPRE at slow_cold
XQ2   RFCN  bn    en    VSS  npn13G2  Nx=6                 $ same as XQ1

* degeneration
XLEP  ep    sp    coil24  l=0.08n                          $ real input part near 50 ohm
XLEN  en    sn    coil24  l=0.08n                          $ same as XLEP
XREP  sp    VSS   VSS   rppd  w=40u  l=0.3u  b=0           $ 3.8 ohm ballast, 13 mV at 3.5 mA
XREN  sn    VSS   VSS   rppd  w=40u  l=0.3u  b=0           $ same as XREP

* neutralisation
XCNP  bp    RFCN  cap_cmim  w=2.6u  l=2.6u                 $ 10.5 fF, least Sdd12 at 24 GHz
XCNN  bn    RFCP  cap_cmim  w=2.6u  l=2.6u                 $ same as XCNP
XPNP  RFCN  VSS   cparasitic  c=1f                         $ bottom plate, 10%
XPNN  RFCP  VSS   cparasitic  c=1f                         $ bottom plate, 10%

* ----------------------------------------------------------------------------
* Collector loads
* ----------------------------------------------------------------------------

* The coils are centred with the LO running. The running mixer core shows
* about 15 fF a side more than with its switches static, which moves the
* tank down by about 1.8 GHz.
XLCP  VDD   RFCP  coil24  l=0.42n                          $ 24 GHz with the LO running, about 105 fF a side
XLCN  VDD   RFCN  coil24  l=0.42n                          $ same as XLCP
XRDP  VDD   RFCP  VSS   rppd  w=8u  l=2.5u  b=0            $ 90 ohm de-Q, sets 14 dB with the LO on
XRDN  VDD   RFCN  VSS   rppd  w=8u  l=2.5u  b=0            $ same as XRDP
XPCP  RFCP  VSS   cparasitic  c=15f                        $ collector wiring
XPCN  RFCN  VSS   cparasitic  c=15f                        $ collector wiring

.ends preamp
