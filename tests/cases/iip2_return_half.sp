* Rakora second-order intercept, one IF return halved

.include spice/rakora_top.sp
.include trim/typical_code.sp
.include benches/harness.sp
.include benches/iip2_tones.sp

* 20 kohm across the 20 kohm return of IFMP halves it.
Rhalf xdut.ifmp 0 20k

.end
