* ----------------------------------------------------------------------------
* if_buffer.sp    PMOS differential IF buffer
* ----------------------------------------------------------------------------

.subckt if_buffer INP INN OUTP OUTN IBIAS VDD VSS

* tail mirror
XMR   IBIAS  IBIAS  VDD   VDD  sg13_lv_pmos  w=8u    l=0.5u   ng=2   as=2.72p  ad=1.52p  ps=17.4u  pd=8.76u  $ two 4 um units, 50 uA reference
XMT   TAIL   IBIAS  VDD   VDD  sg13_lv_pmos  w=160u  l=0.5u   ng=40  as=32.8p  ad=30.4p  ps=192u   pd=175u   $ 40 units, 1.0 mA, 0.23 V over Vdsat at slow_hot

* input pair
* The pair crosses to the outputs, so OUTP follows INP with no sign change.
XMP   OUTN   INP    TAIL  VDD  sg13_lv_pmos  w=300u  l=0.13u  ng=60  as=60p    ad=57p    ps=344u   pd=323u   $ near 0.5 pF at the IF node, +2.9 dB at tt
XMN   OUTP   INN    TAIL  VDD  sg13_lv_pmos  w=300u  l=0.13u  ng=60  as=60p    ad=57p    ps=344u   pd=323u   $ matches XMP

* loads
XRLP  OUTP   VSS    VSS   rppd  w=4u  l=2.8u  b=0                                                              $ 200 ohm, 0.10 V output level
XRLN  OUTN   VSS    VSS   rppd  w=4u  l=2.8u  b=0                                                              $ matches XRLP

.ends if_buffer
