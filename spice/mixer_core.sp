* ----------------------------------------------------------------------------
* mixer_core.sp    Passive double-balanced subharmonic switching quads
* ----------------------------------------------------------------------------

.subckt mixer_core RFCP RFCN LOIP LOIN LOQP LOQN VG IFMP IFMN VSS

* ----------------------------------------------------------------------------
* RF coupling
* ----------------------------------------------------------------------------

* The bottom plates face the collectors, so their substrate load joins the
* pre-amplifier tank and not the switch nodes.
XCRP  RFP   RFCP  cap_cmim    w=18u  l=18u      $ 0.49 pF, 14 ohm at 24 GHz
XCRN  RFN   RFCN  cap_cmim    w=18u  l=18u      $ matches XCRP

* RF node return
XRRP  RFP   VSS   VSS  rppd  w=0.5u  l=19u  b=0  $ 10 kohm, holds 0 V DC, light beside the switch path
XRRN  RFN   VSS   VSS  rppd  w=0.5u  l=19u  b=0  $ matches XRRP

* ----------------------------------------------------------------------------
* LO coupling and gate bias
* ----------------------------------------------------------------------------

XCIP  GIP   LOIP  cap_cmim    w=18u  l=18u      $ 0.49 pF, about 8x two gates
XCIN  GIN   LOIN  cap_cmim    w=18u  l=18u      $ matches XCIP
XCQP  GQP   LOQP  cap_cmim    w=18u  l=18u      $ matches XCIP
XCQN  GQN   LOQN  cap_cmim    w=18u  l=18u      $ matches XCIP

XRIP  GIP   VG    VSS  rppd  w=0.5u  l=19u  b=0  $ 10 kohm, 5 ns against the coupling cap
XRIN  GIN   VG    VSS  rppd  w=0.5u  l=19u  b=0  $ matches XRIP
XRQP  GQP   VG    VSS  rppd  w=0.5u  l=19u  b=0  $ matches XRIP
XRQN  GQN   VG    VSS  rppd  w=0.5u  l=19u  b=0  $ matches XRIP

* VG decoupling
XCVG  VG    VSS   cap_cmim    w=25u  l=25u      $ 0.94 pF, shunts LO leaking through the bias resistors

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------

* I quad, RF nodes to middle nodes
XM1I  RFP   GIP   MIDP  VSS  sg13_lv_nmos  w=16u  l=0.13u  ng=8  as=2.9p  ad=2.9p  ps=7u  pd=7u  $ 60 ohm on at 0.3 V overdrive
XM2I  RFN   GIP   MIDN  VSS  sg13_lv_nmos  w=16u  l=0.13u  ng=8  as=2.9p  ad=2.9p  ps=7u  pd=7u  $ matches XM1I
XM3I  RFP   GIN   MIDN  VSS  sg13_lv_nmos  w=16u  l=0.13u  ng=8  as=2.9p  ad=2.9p  ps=7u  pd=7u  $ matches XM1I
XM4I  RFN   GIN   MIDP  VSS  sg13_lv_nmos  w=16u  l=0.13u  ng=8  as=2.9p  ad=2.9p  ps=7u  pd=7u  $ matches XM1I

* Q quad, middle nodes to IF nodes
XM1Q  MIDP  GQP   IFMP  VSS  sg13_lv_nmos  w=16u  l=0.13u  ng=8  as=2.9p  ad=2.9p  ps=7u  pd=7u  $ matches XM1I
XM2Q  MIDN  GQP   IFMN  VSS  sg13_lv_nmos  w=16u  l=0.13u  ng=8  as=2.9p  ad=2.9p  ps=7u  pd=7u  $ matches XM1I
XM3Q  MIDP  GQN   IFMN  VSS  sg13_lv_nmos  w=16u  l=0.13u  ng=8  as=2.9p  ad=2.9p  ps=7u  pd=7u  $ matches XM1I
XM4Q  MIDN  GQN   IFMP  VSS  sg13_lv_nmos  w=16u  l=0.13u  ng=8  as=2.9p  ad=2.9p  ps=7u  pd=7u  $ matches XM1I

* ----------------------------------------------------------------------------
* IF nodes
* ----------------------------------------------------------------------------

* The IF nodes keep their own return, so the buffer gates sit at 0 V with
* the LO off.
XRFP  IFMP  VSS   VSS  rppd  w=0.5u  l=38u  b=0  $ 20 kohm, 20x the IF load
XRFN  IFMN  VSS   VSS  rppd  w=0.5u  l=38u  b=0  $ matches XRFP

.ends mixer_core
