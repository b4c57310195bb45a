* ----------------------------------------------------------------------------
* rakora_top.sp    Rakora downconverter top level
* ----------------------------------------------------------------------------

.subckt rakora_top RFP RFN LOIP LOIN LOQP LOQN IFP IFN CODE3 CODE2 CODE1 CODE0 VDD VSS

* RF path
XPRE  RFP   RFN   RFCP  RFCN  IPRE  VDD  VSS                      preamp
XMIX  RFCP  RFCN  LOBIP LOBIN LOBQP LOBQN VG IFMP IFMN VSS        mixer_core
XIFB  IFMP  IFMN  IFP   IFN   IIF   VDD  VSS                      if_buffer

* routes between blocks
XWMP  IFMP  VSS   cparasitic  c=15f                                 $ mixer core to IF buffer
XWMN  IFMN  VSS   cparasitic  c=15f                                 $ mixer core to IF buffer
XWOP  IFP   VSS   cparasitic  c=20f                                 $ IF buffer to the pads
XWON  IFN   VSS   cparasitic  c=20f                                 $ IF buffer to the pads

* LO path
XLOI  LOIP  LOIN  LOBIP LOBIN ILOI  VDD  VSS                      lo_buffer
XLOQ  LOQP  LOQN  LOBQP LOBQN ILOQ  VDD  VSS                      lo_buffer

* bias
XDAC  CODE3 CODE2 CODE1 CODE0 IDAC  VG   VDD  VSS                 bias_dac
XBIA  IPRE  ILOI  ILOQ  IIF   IDAC  VDD  VSS                      bias

.ends rakora_top
