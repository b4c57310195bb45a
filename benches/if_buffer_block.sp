IF buffer block testbench
* ----------------------------------------------------------------------------
* if_buffer_block.sp    IF buffer gain, headroom and compression
* ----------------------------------------------------------------------------

.include benches/harness.sp

.param ibias_scale = 1

* ----------------------------------------------------------------------------
* Bias stand-in
* ----------------------------------------------------------------------------

* bias block IIF sink
* The reference sets n UT ln(8) / R with R an rppd, 50 uA at tt. A PTAT
* voltage across an rppd of the reference's own body follows the same law,
* corner and temperature coefficient included. The bias block's own sink
* strays from this law by up to 10 % at the corners, which ibias_scale covers.
Bpt   ptat 0    v = {0.5175*ibias_scale}*(temper + 273.15)/300.15
XRPT  ptat pts  0    rppd  w=1u  l=40u  b=0
Vpts  pts  0    0
Fiif  iifs 0    Vpts 1

.include benches/model/if_buffer.sp

.end
