* Rakora second-order intercept, whole circuit, two tones

.include spice/rakora_top.sp
.include trim/typical_code.sp
.include benches/harness.sp
.include benches/iip2_tones.sp

.end
