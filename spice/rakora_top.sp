* ----------------------------------------------------------------------------
* rakora_top.sp    Rakora downconverter top level
* ----------------------------------------------------------------------------

.subckt rakora_top RFP RFN LOIP LOIN LOQP LOQN IFP IFN CODE3 CODE2 CODE1 CODE0 VDD VSS

* RF path
XPRE  RFP   RFN   RFCP  RFCN  IPRE  VDD  VSS                      preamp
XMIX  RFCP  RFCN  LOBIP LOBIN LOBQP LOBQN VG IFMP IFMN VSS        mixer_core
XIFB  IFMP  IFMN  IFP   IFN   IIF   VDD  VSS                      if_buffer

* LO path
XLOI  LOIP  LOIN  LOBIP LOBIN ILOI  VDD  VSS                      lo_buffer
XLOQ  LOQP  LOQN  LOBQP LOBQN ILOQ  VDD  VSS                      lo_buffer

* bias
XDAC  CODE3 CODE2 CODE1 CODE0 VG    VDD  VSS                      bias_dac
XBIA  IPRE  ILOI  ILOQ  IIF   VDD   VSS                           bias

.ends rakora_top
