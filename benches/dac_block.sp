bias_dac block bench, VG at every code from the real bias
* ----------------------------------------------------------------------------
* dac_block.sp    Gate bias DAC levels, step and headroom
* ----------------------------------------------------------------------------

* The model's DC run is the same deck, so the gate bias law that this bench's
* script fits is the one the model would take from it.

.include benches/harness.sp
.include benches/model/dc.sp

.end
