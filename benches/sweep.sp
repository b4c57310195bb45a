* Rakora conversion gain, whole circuit at one code

.include spice/rakora_top.sp
.include trim/typical_code.sp
.include benches/harness.sp
.include benches/whole.sp

.end
