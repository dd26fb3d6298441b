mitvga gain, steps and input match over all 32 codes
.include ../cells/core.spice
.include ../cells/mitvga.spice

.param code=31
.param test=0
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

* supply and reference
vdd vdd 0 {vdd}
biref vdd iref i=10u*(0.7*(temper+273.15)/300.15+0.3)

* code and mode through 1 kohm
vcode0 c0 0 {bit0*vdd}
vcode1 c1 0 {bit1*vdd}
vcode2 c2 0 {bit2*vdd}
vcode3 c3 0 {bit3*vdd}
vcode4 c4 0 {bit4*vdd}
vtest t0 0 {test*vdd}
rcode0 c0 code0 1k
rcode1 c1 code1 1k
rcode2 c2 code2 1k
rcode3 c3 code3 1k
rcode4 c4 code4 1k
rtest t0 test_en 1k

* 50 ohm source
vsrc src 0 dc 0 ac 1
rsrc src rfin 50

* mixer load and the tester's AC-coupled 50 ohm
rmix out 0 5k
cmix out 0 0.5p
ctester tout tester 10n
rtester tester 0 50

xdut rfin out tout code0 code1 code2 code3 code4 test_en iref vdd 0 vdd 0 mitvga

.control
set num_threads=1
.include measure/match.sp
let gains = vector(32)
let code_now = 0
while code_now < 32
  alterparam code = $&code_now
  reset
  * 401 to 406 MHz in 0.5 MHz steps, so 403.5 MHz is point 5
  ac lin 11 401e6 406e6
  let g = db(v(out)/v(rfin))
  let g0 = g[5]
  let s11 = s11_db(v(rfin), v(src))
  let s11_worst = vecmax(s11)
  let in_db = db(v(xdut.o1)/v(rfin))
  let isb_db = db(v(xdut.xlna.b1)/v(xdut.o1))
  let gv_db = db(v(xdut.xlna.o2)/v(xdut.xlna.b1))
  let out_db = db(v(out)/v(xdut.xlna.o2))
  let in0 = in_db[5]
  let isb0 = isb_db[5]
  let gv0 = gv_db[5]
  let out0 = out_db[5]
  if code_now = 0
    echo "s11_bottom_db = $&s11_worst"
    echo "in_stage_bottom_db = $&in0"
    echo "isb_bottom_db = $&isb0"
    echo "gv_stage_bottom_db = $&gv0"
    echo "out_buf_bottom_db = $&out0"
  end
  if code_now = 31
    echo "s11_top_db = $&s11_worst"
    echo "in_stage_top_db = $&in0"
    echo "isb_top_db = $&isb0"
    echo "gv_stage_top_db = $&gv0"
    echo "out_buf_top_db = $&out0"
  end
  echo "code $&code_now gain $&g0"
  setplot const
  let gains[code_now] = ac1.g0
  destroy all
  let code_now = code_now + 1
end

* code law
let steps = gains[1,31] - gains[0,30]
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let gain_top = gains[31]
let gain_bottom = gains[0]
let centre = (gain_top + gain_bottom)/2
let span = gain_top - gain_bottom
echo "gain_top_db = $&gain_top"
echo "gain_bottom_db = $&gain_bottom"
echo "step_min_db = $&step_min"
echo "step_max_db = $&step_max"
echo "centre_db = $&centre"
echo "range_db = $&span"

* drift of every code from the tester's 27 C and 1.8 V, same process, passives and seed
* code 31 from 10 MHz to 2 GHz, for the datasheet's plots
alterparam code = 31
reset
ac dec 10 10e6 2e9
let band_gain = db(v(out)/v(rfin))
let band_s11 = s11_db(v(rfin), v(src))
let band_points = length(frequency)
let k = 0
while k < band_points
  let f = real(frequency[k])
  let g = band_gain[k]
  let s = band_s11[k]
  echo "band $&f $&g $&s"
  let k = k + 1
end
destroy all

let drift = vector(32)
let code_now = 0
while code_now < 32
  alterparam code = $&code_now
  alterparam vdd = 1.8
  reset
  option temp = 27
  ac lin 1 403.5e6 403.5e6
  let g27 = db(v(out)/v(rfin))
  setplot const
  let drift[code_now] = gains[code_now] - ac1.g27
  destroy all
  let code_now = code_now + 1
end
let drift_low = vecmin(drift)
let drift_high = vecmax(drift)
let drift_worst = max(abs(drift_low), abs(drift_high))
echo "drift_low_db = $&drift_low"
echo "drift_high_db = $&drift_high"
echo "drift_max_db = $&drift_worst"
.endc
.end
