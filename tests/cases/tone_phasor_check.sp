* tone_phasor check with two known tones
V1  a  0  sin(0 0.3 100e6 0 0 30)
V2  b  a  sin(0 0.1 300e6 0 0 0)
R1  b  0  1k
.control
tran 10p 15n 0 10p
linearize v(b)
let last  = length(time) - 2
let first = last + 1 - 1000
let tone_t   = time[first, last]
let tone_sig = v(b)[first, last]
let tone_f = 100e6
benches/tone_phasor
let amp100   = tone_amp
let phase100 = 180/pi*atan(tone_im/tone_re)
let tone_f = 300e6
benches/tone_phasor
let amp300 = tone_amp
echo "amp100 = $&amp100"
echo "phase100 = $&phase100"
echo "amp300 = $&amp300"
unlet tone_sig
let tone_f = 100e6
benches/tone_phasor
let amp_missing = tone_amp
echo "amp_missing = $&amp_missing"
.endc
.end
