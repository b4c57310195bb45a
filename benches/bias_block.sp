bias_block testbench
* ----------------------------------------------------------------------------
* bias_block.sp    Start-up, corner currents and compliance of bias
* ----------------------------------------------------------------------------

* thermal voltage
BUT    UT    0  V = 1.380649e-23*(temper+273.15)/1.602176634e-19

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------

.subckt bias_loads IPRE ILOI ILOQ IIF IDAC VDD
XQ1   IPRE  IPRE  QE   0    npn13G2       Nx=1                                                 $ preamp reference diode
XRE   QE    0     0         rppd          w=4u   l=1.3u  b=0                                     $ 100 ohm ballast
XNI   ILOI  ILOI  0    0    sg13_lv_nmos  w=4u   l=0.5u  ng=1  as=1.2p ad=1.2p ps=8.6u  pd=8.6u  $ LO buffer diode
XNQ   ILOQ  ILOQ  0    0    sg13_lv_nmos  w=4u   l=0.5u  ng=1  as=1.2p ad=1.2p ps=8.6u  pd=8.6u  $ LO buffer diode
XPF   IIF   IIF   VDD  VDD  sg13_lv_pmos  w=8u   l=0.5u  ng=1  as=2.4p ad=2.4p ps=16.6u pd=16.6u $ IF buffer diode
XDAC  0 0 0 0  IDAC  VG  VDD  0  bias_dac                                                        $ gate bias string, code 0
.ends bias_loads

.subckt lo_loads ILOI ILOQ IIF IDAC VDD
XNI   ILOI  ILOI  0    0    sg13_lv_nmos  w=4u   l=0.5u  ng=1  as=1.2p ad=1.2p ps=8.6u  pd=8.6u
XNQ   ILOQ  ILOQ  0    0    sg13_lv_nmos  w=4u   l=0.5u  ng=1  as=1.2p ad=1.2p ps=8.6u  pd=8.6u
XPF   IIF   IIF   VDD  VDD  sg13_lv_pmos  w=8u   l=0.5u  ng=1  as=2.4p ad=2.4p ps=16.6u pd=16.6u
XDAC  0 0 0 0  IDAC  VG  VDD  0  bias_dac
.ends lo_loads

* ----------------------------------------------------------------------------
* Conducting operating point
* ----------------------------------------------------------------------------

VON    SON   0  {vdd}
VONL   LON   0  {vdd}
XON    PON IION IQON IFON IDON SON 0  bias
VPON   PON   PONL  0
VLION  IION  LION  0
VLQON  IQON  LQON  0
VIFON  IFONL IFON  0
VDON   IDON  DONL  0
XLON   PONL LION LQON IFONL DONL LON  bias_loads

.nodeset v(xon.NG)=0.35 v(xon.PG)=0.7

* ----------------------------------------------------------------------------
* Operating point from zero
* ----------------------------------------------------------------------------

* No nodeset here, so this copy shows whether a plain operating point finds
* the off state near zero current.

VZE    SZE   0  {vdd}
XZERO  PZE IIZE IQZE IFZE IDZE SZE 0  bias
XLZE   PZE IIZE IQZE IFZE IDZE SZE  bias_loads

* ----------------------------------------------------------------------------
* Supply ramp
* ----------------------------------------------------------------------------

VRA    SRA   0  PWL(0 0 10u {vdd})
XRAMP  PRA IIRA IQRA IFRA IDRA SRA 0  bias
VPRA   PRA   PRAL  0
VLIRA  IIRA  LIRA  0
VLQRA  IQRA  LQRA  0
VIFRA  IFRAL IFRA  0
XLRA   PRAL LIRA LQRA IFRAL IDRA SRA  bias_loads

* ----------------------------------------------------------------------------
* Output compliance
* ----------------------------------------------------------------------------

VHE    SHE   0  {vdd}
XHEAD  PHE IIHE IQHE IFHE IDHE SHE 0  bias
VPHE   PHE   0  {vdd-0.16}
XLHE   IIHE IQHE IFHE IDHE SHE  lo_loads

* The reference is IPRE with 0.6 V on the node, where the output Vsd is close
* to that of the diode XMP1.
VRF    SRF   0  {vdd}
XREF   PRF IIRF IQRF IFRF IDRF SRF 0  bias
VPRF   PRF   0  0.6
XLRF   IIRF IQRF IFRF IDRF SRF  lo_loads

.nodeset v(xhead.NG)=0.35 v(xhead.PG)=0.7 v(xref.NG)=0.35 v(xref.PG)=0.7

.control
set noaskquit

* settled values
op
let ut      = v(ut)

* design current
* The core runs in moderate inversion, so n is the value fitted at tt (1.75)
* and not the weak-inversion slope factor of the PMOS.
let nslope  = 1.75
let kratio  = 8
let ides_tt = 9.1e-6
let ion     = @n.xon.xmp2.nsg13_lv_pmos[ids]
let rcore   = (v(son)-v(xon.rs))/ion
let ides    = nslope*ut*ln(kratio)/rcore

* currents
let izero   = @n.xzero.xmp2.nsg13_lv_pmos[ids]
let ipre    = i(vpon)
let iloi    = i(vlion)
let iloq    = i(vlqon)
let iif     = i(vifon)
let idac    = i(vdon)
let istart  = @n.xon.xms1.nsg13_lv_pmos[ids]
let icore   = -i(von)-ipre-iloi-iloq-idac
let vdsat   = @n.xon.xmp5.nsg13_lv_pmos[vdss]
let ihead   = i(vphe)
let iref06  = i(vprf)

* start-up, read at the last point, 10 us after the ramp ends
tran 20n 20u
let last    = length(time)-1
let iramp   = (v(sra)[last]-v(xramp.rs)[last])/op1.rcore
let ipreramp = i(vpra)[last]

* settled values again
* tran makes its own plot the current one, so the operating point values are
* copied back from op1.
let ut      = op1.ut
let ion     = op1.ion
let rcore   = op1.rcore
let ides    = op1.ides
let izero   = op1.izero
let ipre    = op1.ipre
let iloi    = op1.iloi
let iloq    = op1.iloq
let iif     = op1.iif
let idac    = op1.idac
let istart  = op1.istart
let icore   = op1.icore
let vdsat   = op1.vdsat
let ihead   = op1.ihead
let iref06  = op1.iref06
let vnode   = op1.ponl
let iscale  = op1.ides/op1.ides_tt

* figures
let iref_ua          = 1e6*iramp
let iref_settled_ua  = 1e6*ion
let iref_error_pct   = 100*(iramp-ion)/ion
let iref_band_pct    = 100*(iramp/ides-1)
let ptat_error_pct   = 100*(ion/ides-1)
let n_eff            = ion*rcore/(ut*ln(op1.kratio))
let r_core_kohm      = rcore/1e3
let iref_zero_ua     = 1e6*izero
let zero_error_pct   = 100*(izero-ion)/ion
let ipre_ua          = 1e6*ipre
let iloi_ua          = 1e6*iloi
let iloq_ua          = 1e6*iloq
let iif_ua           = 1e6*iif
let idac_ua          = 1e6*idac
let ipre_ptat_pct    = 100*(ipre/(440e-6*iscale)-1)
let iloi_ptat_pct    = 100*(iloi/(150e-6*iscale)-1)
let iloq_ptat_pct    = 100*(iloq/(150e-6*iscale)-1)
let iif_ptat_pct     = 100*(iif/(50e-6*iscale)-1)
let idac_ptat_pct    = 100*(idac/(30e-6*iscale)-1)
let ipre_ramp_ua     = 1e6*ipreramp
let ipre_node_v      = vnode
let ipre_vdsat_mv    = 1e3*abs(vdsat)
let ipre_head_ua     = 1e6*ihead
let ipre_comp_pct    = 100*(ihead/iref06-1)
let istartup_ua      = 1e6*abs(istart)
let icore_ua         = 1e6*icore

echo "iref_ua = $&iref_ua"
echo "iref_settled_ua = $&iref_settled_ua"
echo "iref_error_pct = $&iref_error_pct"
echo "iref_band_pct = $&iref_band_pct"
echo "ptat_error_pct = $&ptat_error_pct"
echo "n_eff = $&n_eff"
echo "r_core_kohm = $&r_core_kohm"
echo "iref_zero_ua = $&iref_zero_ua"
echo "zero_error_pct = $&zero_error_pct"
echo "ipre_ua = $&ipre_ua"
echo "iloi_ua = $&iloi_ua"
echo "iloq_ua = $&iloq_ua"
echo "iif_ua = $&iif_ua"
echo "idac_ua = $&idac_ua"
echo "ipre_ptat_pct = $&ipre_ptat_pct"
echo "iloi_ptat_pct = $&iloi_ptat_pct"
echo "iloq_ptat_pct = $&iloq_ptat_pct"
echo "iif_ptat_pct = $&iif_ptat_pct"
echo "idac_ptat_pct = $&idac_ptat_pct"
echo "ipre_ramp_ua = $&ipre_ramp_ua"
echo "ipre_node_v = $&ipre_node_v"
echo "ipre_vdsat_mv = $&ipre_vdsat_mv"
echo "ipre_head_ua = $&ipre_head_ua"
echo "ipre_comp_pct = $&ipre_comp_pct"
echo "istartup_ua = $&istartup_ua"
echo "icore_ua = $&icore_ua"
.endc

.end
