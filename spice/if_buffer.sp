* ----------------------------------------------------------------------------
* if_buffer.sp    Degenerated PMOS IF buffer with threshold-held level
* ----------------------------------------------------------------------------

.subckt if_buffer INP INN OUTP OUTN IBIAS VDD VSS

* ----------------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------------

XMR   IBIAS    IBIAS    VDD      VDD  sg13_lv_pmos  w=8u    l=0.5u   ng=2   as=3.04p  ad=1.52p  ps=17.5u  pd=8.76u   $ 50 uA reference
XMO   ESOURCE  IBIAS    VDD      VDD  sg13_lv_pmos  w=4u    l=0.5u   ng=1   as=1.52p  ad=1.52p  ps=8.76u  pd=8.76u   $ 25 uA
XMF   REF      IBIAS    VDD      VDD  sg13_lv_pmos  w=4u    l=0.5u   ng=1   as=1.52p  ad=1.52p  ps=8.76u  pd=8.76u   $ 25 uA

* ----------------------------------------------------------------------------
* Level reference
* ----------------------------------------------------------------------------

* The diode runs in weak inversion, so REF sits a PTAT margin under the PMOS
* threshold, and the output level is held at half of REF.
XMD   VSS      VSS      REF      VDD  sg13_lv_pmos  w=40u   l=0.5u   ng=10  as=9.12p  ad=7.6p   ps=52.6u  pd=43.8u   $ weak inversion near 10 uA, a PTAT margin under |Vtp|
XRA   REF      HALF     VSS           rppd  w=0.5u  l=30u   b=0                                                      $ halves REF, with XRB
XRB   HALF     VSS      VSS           rppd  w=0.5u  l=30u   b=0                                                      $ matches XRA

* ----------------------------------------------------------------------------
* Level replica
* ----------------------------------------------------------------------------

* a twentieth of a tail and of a load, and near a twentieth of a pair side
XMTR  RSOURCE  CONTROL  VDD      VDD  sg13_lv_pmos  w=4u    l=0.5u   ng=1   as=1.52p  ad=1.52p  ps=8.76u  pd=8.76u   $ a twentieth of a tail
XMQ   RLEVEL   VSS      RSOURCE  VDD  sg13_lv_pmos  w=16u   l=0.13u  ng=4   as=4.56p  ad=3.04p  ps=26.3u  pd=17.5u   $ a twentieth of a pair side, gate at VSS as the pair
XRR   RLEVEL   VSS      VSS           rppd  w=0.5u  l=8.4u  b=0                                                      $ 0.5 um wide, so 0.2 um longer than the loads for the ratio

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------

* Both NMOS loads are diodes and the output is mirrored to CONTROL, so the
* output reaches the tail gate bias at fast_hot, where it sits near 0.6 V.
XEA   EDIODEA  RLEVEL   ESOURCE  VDD  sg13_lv_pmos  w=8u    l=1u     ng=2   as=3.04p  ad=1.52p  ps=17.5u  pd=8.76u   $ long for a low offset of the level
XEB   EDIODEB  HALF     ESOURCE  VDD  sg13_lv_pmos  w=8u    l=1u     ng=2   as=3.04p  ad=1.52p  ps=17.5u  pd=8.76u   $ matches XEA
XNA   EDIODEA  EDIODEA  VSS      VSS  sg13_lv_nmos  w=2u    l=2u     ng=1   as=0.76p  ad=0.76p  ps=4.76u  pd=4.76u   $ diode load
XNC   CONTROL  EDIODEA  VSS      VSS  sg13_lv_nmos  w=2u    l=2u     ng=1   as=0.76p  ad=0.76p  ps=4.76u  pd=4.76u   $ copies XEA's current to CONTROL
XNB   EDIODEB  EDIODEB  VSS      VSS  sg13_lv_nmos  w=2u    l=2u     ng=1   as=0.76p  ad=0.76p  ps=4.76u  pd=4.76u   $ diode load, matches XNA
XND   PDIODE   EDIODEB  VSS      VSS  sg13_lv_nmos  w=2u    l=2u     ng=1   as=0.76p  ad=0.76p  ps=4.76u  pd=4.76u   $ copies XEB's current
XPD   PDIODE   PDIODE   VDD      VDD  sg13_lv_pmos  w=4u    l=2u     ng=1   as=1.52p  ad=1.52p  ps=8.76u  pd=8.76u   $ turns XND's current up to VDD
XPE   CONTROL  PDIODE   VDD      VDD  sg13_lv_pmos  w=4u    l=2u     ng=1   as=1.52p  ad=1.52p  ps=8.76u  pd=8.76u   $ matches XPD

* ----------------------------------------------------------------------------
* Tails
* ----------------------------------------------------------------------------

XMTP  TAILP    CONTROL  VDD      VDD  sg13_lv_pmos  w=80u   l=0.5u   ng=20  as=17.2p  ad=15.2p  ps=100u   pd=87.6u   $ 1.1 mA at tt, split so the degeneration carries no DC
XMTN  TAILN    CONTROL  VDD      VDD  sg13_lv_pmos  w=80u   l=0.5u   ng=20  as=17.2p  ad=15.2p  ps=100u   pd=87.6u   $ matches XMTP

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------

* The pair crosses to the outputs, so OUTP follows INP with no sign change.
XMP   OUTN     INP      TAILP    VDD  sg13_lv_pmos  w=300u  l=0.13u  ng=60  as=60p    ad=57p    ps=344u   pd=323u    $ 0.36 pF at the IF node, gm Rs near 1.3 at tt
XMN   OUTP     INN      TAILN    VDD  sg13_lv_pmos  w=300u  l=0.13u  ng=60  as=60p    ad=57p    ps=344u   pd=323u    $ matches XMP
XRS   TAILP    TAILN    VSS           rppd  w=4u    l=2.3u  b=0                                                      $ 160 ohm

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

XRLP  OUTP     VSS      VSS           rppd  w=10u   l=8.2u  b=0                                                      $ 220 ohm
XRLN  OUTN     VSS      VSS           rppd  w=10u   l=8.2u  b=0                                                      $ matches XRLP

.ends if_buffer
