* Rakora bias reference start-up from a supply ramp

.include benches/harness.sp

* ----------------------------------------------------------------------------
* Mirror loads
* ----------------------------------------------------------------------------

* Each output drives the diode of the stage it biases, and IDAC the gate
* bias string and replica of the real DAC. The code moves no current, so
* its pins are held at 0.
.subckt bias_loads IPRE ILOI ILOQ IIF IDAC VDD
XDIO  IPRE  ILOI  ILOQ  IIF   VDD           bias_diodes
XDAC  0 0 0 0  IDAC  VG   VDD  0    bias_dac                    $ gate bias string and replica
.ends bias_loads

* ----------------------------------------------------------------------------
* Conducting operating point
* ----------------------------------------------------------------------------

* The settled value comes from this copy, held in the conducting state, and
* never from the end of the ramp, which would agree with a core stuck off.
VON    SON   0  {vdd}
XON    PON ILON IQON IFON IDON SON 0  bias
XLON   PON ILON IQON IFON IDON SON    bias_loads
.nodeset v(xon.ng)=0.35 v(xon.pg)=0.7 v(xon.ngf)=0.35 v(xon.pgf)=0.7

* ----------------------------------------------------------------------------
* Supply ramp
* ----------------------------------------------------------------------------

VRA    SRA   0  pwl(0 0 10u {vdd})
XRAMP  PRA ILRA IQRA IFRA IDRA SRA 0  bias
XLRA   PRA ILRA IQRA IFRA IDRA SRA    bias_loads

* thermal voltage
BUT    UT    0  v = 1.380649e-23*(temper + 273.15)/1.602176634e-19

.control
op
let rcore  = (v(son) - v(xon.rs))/@n.xon.xmp2.nsg13_lv_pmos[ids]
let ion    = @n.xon.xmp2.nsg13_lv_pmos[ids]

* design current n UT ln(K) / R, with n fitted at tt in moderate inversion
let ides   = 1.75*v(ut)*ln(8)/rcore

* flat core
let rflat  = (v(son) - v(xon.rsf))/@n.xon.xmf2.nsg13_lv_pmos[ids]
let iflat_on = @n.xon.xmf2.nsg13_lv_pmos[ids]

save v(sra) v(xramp.rs) v(xramp.rsf)
tran 20n 20u
let last   = length(time) - 1
let iramp  = (v(sra)[last] - v(xramp.rs)[last])/op1.rcore
let iflat  = (v(sra)[last] - v(xramp.rsf)[last])/op1.rflat

let iref_ua         = 1e6*iramp
let iref_settled_ua = 1e6*op1.ion
let iref_error_pct  = 100*abs(iramp - op1.ion)/op1.ion
let iref_band_pct   = 100*(iramp/op1.ides - 1)

echo "iref_ua = $&iref_ua"
echo "iref_settled_ua = $&iref_settled_ua"
echo "iref_error_pct = $&iref_error_pct"
echo "iref_band_pct = $&iref_band_pct"

let iflat_ua         = 1e6*iflat
let iflat_settled_ua = 1e6*op1.iflat_on
let iflat_error_pct  = 100*abs(iflat - op1.iflat_on)/op1.iflat_on
echo "iflat_ua = $&iflat_ua"
echo "iflat_settled_ua = $&iflat_settled_ua"
echo "iflat_error_pct = $&iflat_error_pct"
.endc

.end
