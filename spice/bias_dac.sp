* ----------------------------------------------------------------------------
* bias_dac.sp    Switch gate bias resistor-string DAC
* ----------------------------------------------------------------------------

* transmission gate
.subckt bias_dac_gate A Y ON ONB VDD VSS
XMN  A  ON   Y  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p  ad=0.17p  ps=1.7u  pd=1.7u  $ passes the low taps
XMP  A  ONB  Y  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.7u  pd=2.7u  $ passes the high taps
.ends bias_dac_gate

* inverter
.subckt bias_dac_inv A Y VDD VSS
XMN  Y  A  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p  ad=0.17p  ps=1.7u  pd=1.7u  $ minimum drive, DC select
XMP  Y  A  VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.7u  pd=2.7u  $ twice XMN for a centred trip
.ends bias_dac_inv

.subckt bias_dac CODE3 CODE2 CODE1 CODE0 VG VDD VSS

* ----------------------------------------------------------------------------
* String
* ----------------------------------------------------------------------------

* Tap TK sits K units above VSS. Taps 4 to 19 give VG from 0.125 to 0.59 of
* VDD in steps of VDD/32.
XS0  T1   VSS  VSS  rppd  w=1u  l=3.6u  b=0  $ 1.0 kohm unit, 32 kohm string
XS1  T2   T1   VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS2  T3   T2   VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS3  T4   T3   VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS4  T5   T4   VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS5  T6   T5   VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS6  T7   T6   VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS7  T8   T7   VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS8  T9   T8   VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS9  T10  T9   VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS10 T11  T10  VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS11 T12  T11  VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS12 T13  T12  VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS13 T14  T13  VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS14 T15  T14  VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS15 T16  T15  VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS16 T17  T16  VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS17 T18  T17  VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS18 T19  T18  VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS19 T20  T19  VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS20 T21  T20  VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS21 T22  T21  VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS22 T23  T22  VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS23 T24  T23  VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS24 T25  T24  VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS25 T26  T25  VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS26 T27  T26  VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS27 T28  T27  VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS28 T29  T28  VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS29 T30  T29  VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS30 T31  T30  VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0
XS31 VDD  T31  VSS  rppd  w=1u  l=3.6u  b=0  $ matches XS0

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
XG0L0  T4   A0  NB0  P0   VDD  VSS  bias_dac_gate
XG0H0  T5   A0  P0   NB0  VDD  VSS  bias_dac_gate
XG0L1  T6   A1  NB0  P0   VDD  VSS  bias_dac_gate
XG0H1  T7   A1  P0   NB0  VDD  VSS  bias_dac_gate
XG0L2  T8   A2  NB0  P0   VDD  VSS  bias_dac_gate
XG0H2  T9   A2  P0   NB0  VDD  VSS  bias_dac_gate
XG0L3  T10  A3  NB0  P0   VDD  VSS  bias_dac_gate
XG0H3  T11  A3  P0   NB0  VDD  VSS  bias_dac_gate
XG0L4  T12  A4  NB0  P0   VDD  VSS  bias_dac_gate
XG0H4  T13  A4  P0   NB0  VDD  VSS  bias_dac_gate
XG0L5  T14  A5  NB0  P0   VDD  VSS  bias_dac_gate
XG0H5  T15  A5  P0   NB0  VDD  VSS  bias_dac_gate
XG0L6  T16  A6  NB0  P0   VDD  VSS  bias_dac_gate
XG0H6  T17  A6  P0   NB0  VDD  VSS  bias_dac_gate
XG0L7  T18  A7  NB0  P0   VDD  VSS  bias_dac_gate
XG0H7  T19  A7  P0   NB0  VDD  VSS  bias_dac_gate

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
