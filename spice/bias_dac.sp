* ----------------------------------------------------------------------------
* bias_dac.sp    Switch gate bias DAC above a threshold replica
* ----------------------------------------------------------------------------

* transmission gate
.subckt bias_dac_gate A Y ON ONB VDD VSS
XMN  A  ON   Y  VSS  sg13_lv_nmos  w=8u   l=0.13u  ng=4  as=2.04p  ad=1.36p  ps=8.7u   pd=4u  $ wide, both halves sit near threshold at slow_cold
XMP  A  ONB  Y  VDD  sg13_lv_pmos  w=16u  l=0.13u  ng=4  as=4.08p  ad=2.72p  ps=17.4u  pd=8u  $ twice XMN
.ends bias_dac_gate

* inverter
.subckt bias_dac_inv A Y VDD VSS
XMN  Y  A  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p  ad=0.17p  ps=1.7u  pd=1.7u  $ minimum drive, DC select
XMP  Y  A  VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.7u  pd=2.7u  $ twice XMN for a centred trip
.ends bias_dac_inv

.subckt bias_dac CODE3 CODE2 CODE1 CODE0 IDAC VG VDD VSS

* ----------------------------------------------------------------------------
* Replica and string
* ----------------------------------------------------------------------------

* replica of the switch threshold
* The replica uses the switch's own 2 um fingers, because narrower fingers
* would add a width term to its threshold that the switches do not have.
XMR   T0    T0   VSS  VSS  sg13_lv_nmos  w=92u   l=0.13u  ng=46  as=16.7p  ad=16.7p  ps=40u  pd=40u  $ 0.67 uA a finger, weak inversion, 7 steps below the tt optimum

* string
* IDAC enters at the top tap and leaves through the replica, so tap TK sits
* K steps of IDAC times one unit above the replica.
XS1   T1    T0   VSS  rppd  w=1u  l=2.52u  b=0  $ 715 ohm, 22 mV step at 31 uA
XS2   T2    T1   VSS  rppd  w=1u  l=2.52u  b=0  $ matches XS1
XS3   T3    T2   VSS  rppd  w=1u  l=2.52u  b=0  $ matches XS1
XS4   T4    T3   VSS  rppd  w=1u  l=2.52u  b=0  $ matches XS1
XS5   T5    T4   VSS  rppd  w=1u  l=2.52u  b=0  $ matches XS1
XS6   T6    T5   VSS  rppd  w=1u  l=2.52u  b=0  $ matches XS1
XS7   T7    T6   VSS  rppd  w=1u  l=2.52u  b=0  $ matches XS1
XS8   T8    T7   VSS  rppd  w=1u  l=2.52u  b=0  $ matches XS1
XS9   T9    T8   VSS  rppd  w=1u  l=2.52u  b=0  $ matches XS1
XS10  T10   T9   VSS  rppd  w=1u  l=2.52u  b=0  $ matches XS1
XS11  T11   T10  VSS  rppd  w=1u  l=2.52u  b=0  $ matches XS1
XS12  T12   T11  VSS  rppd  w=1u  l=2.52u  b=0  $ matches XS1
XS13  T13   T12  VSS  rppd  w=1u  l=2.52u  b=0  $ matches XS1
XS14  T14   T13  VSS  rppd  w=1u  l=2.52u  b=0  $ matches XS1
XS15  IDAC  T14  VSS  rppd  w=1u  l=2.52u  b=0  $ matches XS1

* ----------------------------------------------------------------------------
* Code buffers
* ----------------------------------------------------------------------------

XIB0  CODE0  NB0  VDD  VSS  bias_dac_inv
XIP0  NB0    P0   VDD  VSS  bias_dac_inv
XIB1  CODE1  NB1  VDD  VSS  bias_dac_inv
XIP1  NB1    P1   VDD  VSS  bias_dac_inv
XIB2  CODE2  NB2  VDD  VSS  bias_dac_inv
XIP2  NB2    P2   VDD  VSS  bias_dac_inv
XIB3  CODE3  NB3  VDD  VSS  bias_dac_inv
XIP3  NB3    P3   VDD  VSS  bias_dac_inv

* ----------------------------------------------------------------------------
* Selection tree
* ----------------------------------------------------------------------------

* bit 0
XG0L0  T0   A0  NB0  P0   VDD  VSS  bias_dac_gate
XG0H0  T1   A0  P0   NB0  VDD  VSS  bias_dac_gate
XG0L1  T2   A1  NB0  P0   VDD  VSS  bias_dac_gate
XG0H1  T3   A1  P0   NB0  VDD  VSS  bias_dac_gate
XG0L2  T4   A2  NB0  P0   VDD  VSS  bias_dac_gate
XG0H2  T5   A2  P0   NB0  VDD  VSS  bias_dac_gate
XG0L3  T6   A3  NB0  P0   VDD  VSS  bias_dac_gate
XG0H3  T7   A3  P0   NB0  VDD  VSS  bias_dac_gate
XG0L4  T8   A4  NB0  P0   VDD  VSS  bias_dac_gate
XG0H4  T9   A4  P0   NB0  VDD  VSS  bias_dac_gate
XG0L5  T10  A5  NB0  P0   VDD  VSS  bias_dac_gate
XG0H5  T11  A5  P0   NB0  VDD  VSS  bias_dac_gate
XG0L6  T12  A6  NB0  P0   VDD  VSS  bias_dac_gate
XG0H6  T13  A6  P0   NB0  VDD  VSS  bias_dac_gate
XG0L7  T14  A7  NB0  P0   VDD  VSS  bias_dac_gate
XG0H7  IDAC A7  P0   NB0  VDD  VSS  bias_dac_gate

* bit 1
XG1L0  A0   B0  NB1  P1   VDD  VSS  bias_dac_gate
XG1H0  A1   B0  P1   NB1  VDD  VSS  bias_dac_gate
XG1L1  A2   B1  NB1  P1   VDD  VSS  bias_dac_gate
XG1H1  A3   B1  P1   NB1  VDD  VSS  bias_dac_gate
XG1L2  A4   B2  NB1  P1   VDD  VSS  bias_dac_gate
XG1H2  A5   B2  P1   NB1  VDD  VSS  bias_dac_gate
XG1L3  A6   B3  NB1  P1   VDD  VSS  bias_dac_gate
XG1H3  A7   B3  P1   NB1  VDD  VSS  bias_dac_gate

* bit 2
XG2L0  B0   C0  NB2  P2   VDD  VSS  bias_dac_gate
XG2H0  B1   C0  P2   NB2  VDD  VSS  bias_dac_gate
XG2L1  B2   C1  NB2  P2   VDD  VSS  bias_dac_gate
XG2H1  B3   C1  P2   NB2  VDD  VSS  bias_dac_gate

* bit 3
XG3L0  C0   VG  NB3  P3   VDD  VSS  bias_dac_gate
XG3H0  C1   VG  P3   NB3  VDD  VSS  bias_dac_gate

XWVG  VG  VSS  cparasitic  c=10f                 $ route to the mixer core

.ends bias_dac
