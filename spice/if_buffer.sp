* ----------------------------------------------------------------------------
* if_buffer.sp    PMOS differential IF buffer
* ----------------------------------------------------------------------------

.subckt if_buffer INP INN OUTP OUTN IBIAS VDD VSS

* tail mirror
XMR   IBIAS  IBIAS  VDD   VDD  sg13_lv_pmos  w=4u   l=0.5u  ng=1   as=1.1p  ad=1.1p  ps=8.6u  pd=8.6u  $ 50 uA reference
XMT   TAIL   IBIAS  VDD   VDD  sg13_lv_pmos  w=40u  l=0.5u  ng=10  as=6.4p  ad=6.4p  ps=46u   pd=46u   $ 10x, 0.5 mA tail
XWT   TAIL   VSS    cparasitic  c=10f                                                           $ tail node wiring

* input pair
* The pair crosses to the outputs, so OUTP follows INP with no sign change.
XMP   OUTN   INP    TAIL  VDD  sg13_lv_pmos  w=96u  l=0.13u ng=24  as=14p   ad=14p   ps=110u  pd=110u  $ wide for gm/Id, 3.7 mS at 0.25 mA
XMN   OUTP   INN    TAIL  VDD  sg13_lv_pmos  w=96u  l=0.13u ng=24  as=14p   ad=14p   ps=110u  pd=110u  $ matches XMP

* loads
XRLP  OUTP   VSS    VSS   rppd  w=2u  l=2.8u  b=0                   $ 400 ohm, 0.10 V output level
XRLN  OUTN   VSS    VSS   rppd  w=2u  l=2.8u  b=0                   $ matches XRLP
XWOP  OUTP   VSS    cparasitic  c=20f                              $ route to the pad
XWON  OUTN   VSS    cparasitic  c=20f                              $ route to the pad

.ends if_buffer
