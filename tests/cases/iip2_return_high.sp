* Rakora second-order intercept, one IF return 1 % high

.include spice/rakora_top.sp
.include trim/typical_code.sp
.include benches/harness.sp
.include benches/iip2_tones.sp

* A negative resistor across the 20 kohm return of IFMP makes it 20.2 kohm.
Rhigh xdut.ifmp 0 -2.02meg

.end
