* ----------------------------------------------------------------------------
* harness.sp    Shared LO drive, code pins and IF load
* ----------------------------------------------------------------------------

* LO, 0 dBm per differential phase from 100 ohm
.subckt lo_drive LOIP LOIN LOQP LOQN alo=0.4472
Vlip  slip 0  sin(0 {alo} 12e9 0 0 0)
Vlin  slin 0  sin(0 {alo} 12e9 0 0 180)
Vlqp  slqp 0  sin(0 {alo} 12e9 0 0 90)
Vlqn  slqn 0  sin(0 {alo} 12e9 0 0 270)
Rlip  slip LOIP  50
Rlin  slin LOIN  50
Rlqp  slqp LOQP  50
Rlqn  slqn LOQN  50
.ends lo_drive

* code pins, CMOS levels through 1 kohm
.subckt code_pins CODE3 CODE2 CODE1 CODE0 code=0
Vc3   sc3  0  {vdd*floor(code/8)}
Vc2   sc2  0  {vdd*(floor(code/4) - 2*floor(code/8))}
Vc1   sc1  0  {vdd*(floor(code/2) - 2*floor(code/4))}
Vc0   sc0  0  {vdd*(code - 2*floor(code/2))}
Rc3   sc3  CODE3  1k
Rc2   sc2  CODE2  1k
Rc1   sc1  CODE1  1k
Rc0   sc0  CODE0  1k
.ends code_pins

* IF load, 2 kohm differential and 0.3 pF a side
.subckt if_load IFP IFN
Rif   IFP  IFN  2k  noisy=0
Cifp  IFP  0    0.3p
Cifn  IFN  0    0.3p
.ends if_load
