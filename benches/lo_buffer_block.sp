lo_buffer block bench, 12 GHz drive into the mixer LO load
* ----------------------------------------------------------------------------
* lo_buffer_block.sp    LO buffer swing, stress and current
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

Vdd    vdd    0      {vdd}
Vsense vdd    vddb   0                                   $ block supply current
Bbias  vdd    ibias  i=150u*(273.15+temper)/300.15       $ PTAT stand-in for the bias block

* ----------------------------------------------------------------------------
* LO source
* ----------------------------------------------------------------------------

* Two 50 ohm halves in antiphase, 0 dBm available per differential phase.
Vsp    srcp   0      dc 0  ac 0.5      sin(0  0.447 12g)
Vsn    srcn   0      dc 0  ac 0.5 180  sin(0 -0.447 12g)
Rsp    srcp   inp    50
Rsn    srcn   inn    50

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

X1     inp    inn    outp   outn   ibias  vddb   0   lo_buffer

* ----------------------------------------------------------------------------
* Mixer LO input, one a side
* ----------------------------------------------------------------------------

* The coupling cap bottom plate faces the buffer, so its parasitic joins the tank.
Vmix     mixbias  0        0.45
XCP      switchp  outp     cap_cmim     w=18u  l=18u            $ 0.49 pF
XCN      switchn  outn     cap_cmim     w=18u  l=18u
XPP      outp     0        cparasitic   c=48.6f                 $ 10% under the bottom plate
XPN      outn     0        cparasitic   c=48.6f
XWP      outp     0        cparasitic   c=10f                   $ wiring
XWN      outn     0        cparasitic   c=10f
XRP      mixbias  switchp  0  rppd      w=1u   l=38.2u  b=0     $ 10 kohm gate bias
XRN      mixbias  switchn  0  rppd      w=1u   l=38.2u  b=0
XS1      0  switchp  0  0  sg13_lv_nmos  w=16u  l=0.13u  ng=8  as=2.4p  ad=2.4p  ps=20u  pd=20u
XS2      0  switchp  0  0  sg13_lv_nmos  w=16u  l=0.13u  ng=8  as=2.4p  ad=2.4p  ps=20u  pd=20u
XS3      0  switchn  0  0  sg13_lv_nmos  w=16u  l=0.13u  ng=8  as=2.4p  ad=2.4p  ps=20u  pd=20u
XS4      0  switchn  0  0  sg13_lv_nmos  w=16u  l=0.13u  ng=8  as=2.4p  ad=2.4p  ps=20u  pd=20u

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.save v(inp) v(inn) i(vsp) v(outp) v(outn) v(switchp) v(switchn) v(x1.gatep) v(x1.gaten) v(x1.tail) v(x1.gbias) i(vsense) i(vdd)
.tran 0.5p 4n

.control
op
let tail_dc  = v(x1.tail)
let gbias_dc = v(x1.gbias)
echo "tail_dc_v = $&tail_dc"
echo "gbias_dc_v = $&gbias_dc"

* tank tuning
ac lin 401 6g 18g
let gain = vdb(outp, outn)
meas ac gain_peak max gain
let edge = gain_peak - 3
meas ac f_low  when gain=edge rise=1
meas ac f_high when gain=edge fall=1
let f_center = sqrt(f_low*f_high)/1e9
let band = (f_high - f_low)/1e9
echo "tank_center_ghz = $&f_center"
echo "tank_band_ghz = $&band"

* input match
let zin = (v(inp) - v(inn))/(-i(vsp))
let return_loss = db((zin - 100)/(zin + 100))
meas ac s11_db find return_loss at=12e9

* large signal
tran 0.5p 4n
meas tran outp_max     max  v(outp)          from=3n to=4n
meas tran outp_min     min  v(outp)          from=3n to=4n
meas tran outn_max     max  v(outn)          from=3n to=4n
meas tran outn_min     min  v(outn)          from=3n to=4n
meas tran switchp_max  max  v(switchp)       from=3n to=4n
meas tran switchp_min  min  v(switchp)       from=3n to=4n
meas tran switchn_max  max  v(switchn)       from=3n to=4n
meas tran switchn_min  min  v(switchn)       from=3n to=4n
meas tran gate_max     max  v(x1.gatep)      from=3n to=4n
meas tran gate_min     min  v(x1.gatep)      from=3n to=4n
meas tran tail_min     min  v(x1.tail)       from=3n to=4n
let vds1 = v(outn) - v(x1.tail)
let vds2 = v(outp) - v(x1.tail)
let vdg1 = v(outn) - v(x1.gatep)
let vdg2 = v(outp) - v(x1.gaten)
meas tran vds1_max     max  vds1             from=3n to=4n
meas tran vds2_max     max  vds2             from=3n to=4n
meas tran vdg1_max     max  vdg1             from=3n to=4n
meas tran vdg2_max     max  vdg2             from=3n to=4n
meas tran block_avg    avg  i(vsense)        from=3n to=4n
meas tran total_avg    avg  i(vdd)           from=3n to=4n

let drain_p = (outp_max - outp_min)/2
let drain_n = (outn_max - outn_min)/2
let switch_p = (switchp_max - switchp_min)/2
let switch_n = (switchn_max - switchn_min)/2
let gate_amp = (gate_max - gate_min)/2
let vds_max = max(vds1_max, vds2_max)
let vdg_max = max(vdg1_max, vdg2_max)
let block_ma = block_avg*1e3
let total_ma = -total_avg*1e3
echo "drain_p_v = $&drain_p"
echo "drain_n_v = $&drain_n"
echo "switch_p_v = $&switch_p"
echo "switch_n_v = $&switch_n"
echo "gate_v = $&gate_amp"
echo "drain_peak_v = $&outp_max"
echo "pair_vds_max_v = $&vds_max"
echo "pair_vdg_max_v = $&vdg_max"
echo "tail_vds_min_v = $&tail_min"
echo "block_ma = $&block_ma"
echo "total_ma = $&total_ma"
.endc

.end
