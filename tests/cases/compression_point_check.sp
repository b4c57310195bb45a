* compression_point check with a known gain law
.control

* 2x gain that drops 0, 0.2, 0.5, 1.5 and 3 dB at the five levels, so the
* 1 dB point lies half way between the third and fourth
let comp_in  = vector(5)
let comp_out = vector(5)
let comp_out[0] = 0.1
let comp_out[1] = 0.5
let comp_out[2] = 1.0
let comp_out[3] = 2.0
let comp_out[4] = 3.0
let comp_in = comp_out/2
let comp_in[1] = 0.5/(2*10^(-0.2/20))
let comp_in[2] = 1.0/(2*10^(-0.5/20))
let comp_in[3] = 2.0/(2*10^(-1.5/20))
let comp_in[4] = 3.0/(2*10^(-3.0/20))
benches/compression_point
let out_known = comp_out_1db
let in_known  = comp_in_1db
echo "out_known = $&out_known"
echo "in_known = $&in_known"

* the same law in 1 dB steps below the point finds nothing
let comp_in  = vector(3)
let comp_out = vector(3)
let comp_out[0] = 0.1
let comp_out[1] = 0.2
let comp_out[2] = 0.3
let comp_in = comp_out/2
let comp_in[2] = 0.3/(2*10^(-0.9/20))
benches/compression_point
let out_linear = comp_out_1db
echo "out_linear = $&out_linear"

* missing input
unlet comp_in
benches/compression_point
let out_missing = comp_out_1db
echo "out_missing = $&out_missing"
.endc
.end
