* ----------------------------------------------------------------------------
* bias.sp    PTAT and flat bias references with mirrored outputs
* ----------------------------------------------------------------------------

.subckt bias IPRE ILOI ILOQ IIF IDAC VDD VSS

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

* PMOS pair in weak inversion
* XMP2 sits in its own n-well tied to RS, so the loop sets I = n UT ln(8) / R.
XMP1  PG   PG   VDD  VDD  sg13_lv_pmos  w=40u   l=1u  ng=4   as=6p    ad=6p    ps=42u   pd=42u    $ unit, 0.23 uA/sq at 9 uA
XMP2  NG   PG   RS   RS   sg13_lv_pmos  w=320u  l=1u  ng=32  as=48p   ad=48p   ps=331u  pd=331u   $ K = 8 units
XR1   VDD  RS   VSS       rppd          w=1u    l=40u b=0                                          $ 10.3 kohm, 9 uA at tt

* NMOS mirror
XMN3  NG   NG   VSS  VSS  sg13_lv_nmos  w=10u   l=4u  ng=2   as=1.5p  ad=1.5p  ps=10.6u pd=10.6u  $ long to hold DIBL error down
XMN4  PG   NG   VSS  VSS  sg13_lv_nmos  w=10u   l=4u  ng=2   as=1.5p  ad=1.5p  ps=10.6u pd=10.6u  $ matches XMN3

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* SU is held high by XMS1 while NG is low, and XMS3 then draws current from
* the PMOS diode into the NMOS diode. XMS2 is kept weak so the kick holds
* until the core is near a fifth of its final current, because the large
* output gates on PG make the last part of the climb slow otherwise.
XMS1  SU   VSS  VDD  VDD  sg13_lv_pmos  w=0.15u l=20u ng=1   as=0.05p ad=0.05p ps=1u    pd=1u     $ weak pull-up, under 0.5 uA
XMS2  SU   NG   VSS  VSS  sg13_lv_nmos  w=1u    l=2u  ng=1   as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u   $ 1/5 of XMN3, releases SU near 20 % of I
XMS3  PG   SU   NG   VSS  sg13_lv_nmos  w=2u    l=0.5u ng=1  as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u   $ kick, off with Vgs near -NG

* ----------------------------------------------------------------------------
* Flat core
* ----------------------------------------------------------------------------

* The same loop with an rsil resistor, whose +3100 ppm/K nearly cancels the
* rise of UT, so the LO buffers' limited swing I Rp holds over temperature.
XMF1  PGF  PGF  VDD  VDD  sg13_lv_pmos  w=160u  l=1u  ng=16  as=24p   ad=24p   ps=166u  pd=166u   $ unit, four core units at 36 uA
XMF2  NGF  PGF  RSF  RSF  sg13_lv_pmos  w=1280u l=1u  ng=128 as=192p  ad=192p  ps=1306u pd=1306u  $ K = 8 units
XRF1  VDD  RSF  VSS       rsil          w=0.5u  l=184u b=0                                         $ 2.6 kohm, 36 uA at tt
XMF3  NGF  NGF  VSS  VSS  sg13_lv_nmos  w=40u   l=4u  ng=8   as=6p    ad=6p    ps=42u   pd=42u    $ long to hold DIBL error down
XMF4  PGF  NGF  VSS  VSS  sg13_lv_nmos  w=40u   l=4u  ng=8   as=6p    ad=6p    ps=42u   pd=42u    $ matches XMF3

* flat core start-up, as the PTAT core's
XMF5  SUF  VSS  VDD  VDD  sg13_lv_pmos  w=0.15u l=20u ng=1   as=0.05p ad=0.05p ps=1u    pd=1u     $ weak pull-up, under 0.5 uA
XMF6  SUF  NGF  VSS  VSS  sg13_lv_nmos  w=4u    l=2u  ng=2   as=0.6p  ad=0.6p  ps=5.2u  pd=5.2u   $ 1/5 of XMF3
XMF7  PGF  SUF  NGF  VSS  sg13_lv_nmos  w=2u    l=0.5u ng=1  as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u   $ kick

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

* PMOS sources at the core unit density, the LO feeds from the flat core
XMP5  IPRE PG   VDD  VDD  sg13_lv_pmos  w=1760u l=1u  ng=176 as=264p  ad=264p  ps=1813u pd=1813u  $ 44 units, 0.44 mA
XMP6  ILOI PGF  VDD  VDD  sg13_lv_pmos  w=560u  l=1u  ng=56  as=84p   ad=84p   ps=577u  pd=577u   $ 3.5 flat units, 150 uA
XMP7  ILOQ PGF  VDD  VDD  sg13_lv_pmos  w=560u  l=1u  ng=56  as=84p   ad=84p   ps=577u  pd=577u   $ same as XMP6
XMP9  IDAC PG   VDD  VDD  sg13_lv_pmos  w=120u  l=1u  ng=12  as=18p   ad=18p   ps=124u  pd=124u   $ 3 units, 30 uA into the gate bias string

* NMOS sink
XMN8  IIF  NG   VSS  VSS  sg13_lv_nmos  w=56u   l=4u  ng=14  as=8.4p  ad=8.4p  ps=60.2u pd=60.2u  $ 5.6 units, 50 uA

.ends bias
