* preamp_mu check with four-port data built from known mode matrices
* Each mode is a matched attenuator (S11 = S22 = 0, S21 = S12 = t), whose mu
* is 1/t^2, and modes do not convert. The single-ended terms follow from
* S13 = (d + c)/2 and S14 = (c - d)/2, and alike for the ports' own terms.
R1 a 0 1
V1 a 0 1
.control
op

* mode data for one case: d11 c11 (input match), d21 c21 (transmission)
let d11 = 0
let c11 = 0
let d21 = 0.5
let c21 = 0.8
let s_1_1 = (d11 + c11)/2
let s_2_2 = s_1_1
let s_1_2 = (c11 - d11)/2
let s_2_1 = s_1_2
let s_3_3 = s_1_1
let s_4_4 = s_1_1
let s_3_4 = s_1_2
let s_4_3 = s_1_2
let s_1_3 = (d21 + c21)/2
let s_2_4 = s_1_3
let s_1_4 = (c21 - d21)/2
let s_2_3 = s_1_4
let s_3_1 = s_1_3
let s_4_2 = s_1_3
let s_3_2 = s_1_4
let s_4_1 = s_1_4
benches/preamp_mu
echo "diff_first = $&mu_diff_min"
echo "cm_first = $&mu_cm_min"
echo "min_first = $&mu_min"

* the other order, common mode the better one
let d21 = 0.8
let c21 = 0.5
let s_1_3 = (d21 + c21)/2
let s_2_4 = s_1_3
let s_1_4 = (c21 - d21)/2
let s_2_3 = s_1_4
let s_3_1 = s_1_3
let s_4_2 = s_1_3
let s_3_2 = s_1_4
let s_4_1 = s_1_4
benches/preamp_mu
echo "diff_second = $&mu_diff_min"
echo "cm_second = $&mu_cm_min"
echo "min_second = $&mu_min"

* an input that reflects more than it receives in common mode
let c11 = 1.2
let s_1_1 = (d11 + c11)/2
let s_2_2 = s_1_1
let s_1_2 = (c11 - d11)/2
let s_2_1 = s_1_2
benches/preamp_mu
echo "min_unstable = $&mu_min"

* no data
unlet s_1_1
benches/preamp_mu
echo "min_missing = $&mu_min"
.endc
.end
