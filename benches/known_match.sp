mitvga input-match method on loads of known reflection
* The ac bench's source and S11 arithmetic on a 100 ohm load, whose reflection is 1/3
* (-9.54 dB), and on 50 ohm in series with +j50 ohm at 403.5 MHz, whose reflection is
* j50/(100 + j50) (-6.99 dB).
.param xl={50/(2*3.141592653589793*403.5e6)}

vsrc src 0 dc 0 ac 1
rsrc src rfin 50
rload rfin 0 100

vsrc_l src_l 0 dc 0 ac 1
rsrc_l src_l rfin_l 50
lload rfin_l mid_l {xl}
rload_l mid_l 0 50

.control
set num_threads=1
.include measure/match.sp
ac lin 11 401e6 406e6
let s11_100 = s11_db(v(rfin), v(src))
let s11_rl = s11_db(v(rfin_l), v(src_l))
let s11 = s11_100[5]
let s11_series = s11_rl[5]
let error_100 = s11 - 20*log10(1/3)
let error_series = s11_series - 20*log10(50/sqrt(100^2 + 50^2))
echo "s11_100_ohm_db = $&s11"
echo "s11_100_ohm_error_db = $&error_100"
echo "s11_series_db = $&s11_series"
echo "s11_series_error_db = $&error_series"
.endc
.end
