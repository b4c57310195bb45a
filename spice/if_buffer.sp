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
XMD   VSS      VSS      REF      VDD  sg13_lv_pmos  w=40u   l=0.5u   ng=10  as=9.12p  ad=7.6p   ps=52.6u  pd=43.8u
XRA   REF      HALF     VSS           rppd  w=0.5u  l=30u   b=0
XRB   HALF     VSS      VSS           rppd  w=0.5u  l=30u   b=0

* ----------------------------------------------------------------------------
* Level replica
* ----------------------------------------------------------------------------

* a twentieth of a tail and of a load, and near a twentieth of a pair side
XMTR  RSOURCE  CONTROL  VDD      VDD  sg13_lv_pmos  w=4u    l=0.5u   ng=1   as=1.52p  ad=1.52p  ps=8.76u  pd=8.76u
XMQ   RLEVEL   VSS      RSOURCE  VDD  sg13_lv_pmos  w=16u   l=0.13u  ng=4   as=4.56p  ad=3.04p  ps=26.3u  pd=17.5u
XRR   RLEVEL   VSS      VSS           rppd  w=0.5u  l=8.4u  b=0                                                       $ 0.5 um wide, so 0.2 um longer than the loads for the ratio

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------

* Both NMOS loads are diodes and the output is mirrored to CONTROL, so the
* output reaches the tail gate bias at fast_hot, where it sits near 0.6 V.
XEA   EDIODEA  RLEVEL   ESOURCE  VDD  sg13_lv_pmos  w=8u    l=1u     ng=2   as=3.04p  ad=1.52p  ps=17.5u  pd=8.76u
XEB   EDIODEB  HALF     ESOURCE  VDD  sg13_lv_pmos  w=8u    l=1u     ng=2   as=3.04p  ad=1.52p  ps=17.5u  pd=8.76u
XNA   EDIODEA  EDIODEA  VSS      VSS  sg13_lv_nmos  w=2u    l=2u     ng=1   as=0.76p  ad=0.76p  ps=4.76u  pd=4.76u
XNC   CONTROL  EDIODEA  VSS      VSS  sg13_lv_nmos  w=2u    l=2u     ng=1   as=0.76p  ad=0.76p  ps=4.76u  pd=4.76u
XNB   EDIODEB  EDIODEB  VSS      VSS  sg13_lv_nmos  w=2u    l=2u     ng=1   as=0.76p  ad=0.76p  ps=4.76u  pd=4.76u
XND   PDIODE   EDIODEB  VSS      VSS  sg13_lv_nmos  w=2u    l=2u     ng=1   as=0.76p  ad=0.76p  ps=4.76u  pd=4.76u
XPD   PDIODE   PDIODE   VDD      VDD  sg13_lv_pmos  w=4u    l=2u     ng=1   as=1.52p  ad=1.52p  ps=8.76u  pd=8.76u
XPE   CONTROL  PDIODE   VDD      VDD  sg13_lv_pmos  w=4u    l=2u     ng=1   as=1.52p  ad=1.52p  ps=8.76u  pd=8.76u

* ----------------------------------------------------------------------------
* Tails
* ----------------------------------------------------------------------------

XMTP  TAILP    CONTROL  VDD      VDD  sg13_lv_pmos  w=80u   l=0.5u   ng=20  as=17.2p  ad=15.2p  ps=100u   pd=87.6u
XMTN  TAILN    CONTROL  VDD      VDD  sg13_lv_pmos  w=80u   l=0.5u   ng=20  as=17.2p  ad=15.2p  ps=100u   pd=87.6u

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------

* The pair crosses to the outputs, so OUTP follows INP with no sign change.
XMP   OUTN     INP      TAILP    VDD  sg13_lv_pmos  w=300u  l=0.13u  ng=60  as=60p    ad=57p    ps=344u   pd=323u
XMN   OUTP     INN      TAILN    VDD  sg13_lv_pmos  w=300u  l=0.13u  ng=60  as=60p    ad=57p    ps=344u   pd=323u
XRS   TAILP    TAILN    VSS           rppd  w=4u    l=2.3u  b=0                                                       $ 160 ohm

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

XRLP  OUTP     VSS      VSS           rppd  w=10u   l=8.2u  b=0                                                       $ 220 ohm
XRLN  OUTN     VSS      VSS           rppd  w=10u   l=8.2u  b=0

.ends if_buffer
