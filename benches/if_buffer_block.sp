* if_buffer block bench
XIFB inp inn ifp ifn iif vdd 0 if_buffer
Vdd vdd 0 {vdd}
Biif iif 0 i=50u*(273.15+temper)/300.15
Vin sin 0 dc 0 ac 1
Ein1 a 0 sin 0 0.5
Ein2 b 0 sin 0 -0.5
Rsp a inp 1k
Rsn b inn 1k
Rif ifp ifn 2k
Cifp ifp 0 0.3p
Cifn ifn 0 0.3p
.control
op
let lvl = v(ifp)
let tail = v(xifb.tail)
let idd = -i(vdd)*1e3
echo "if_level_v = $&lvl"
echo "if_tail_v = $&tail"
echo "if_idd_ma = $&idd"
ac dec 20 10e6 10e9
let gdiff = db((v(ifp)-v(ifn))/(v(inp)-v(inn)))
meas ac g100 find gdiff at=100e6
meas ac g300 find gdiff at=300e6
.endc
.end
