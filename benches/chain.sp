mitvga whole-circuit transient from the supply ramp, code 31, and gain settling after a code step
.include ../cells/core.spice
.include ../cells/mitvga.spice

* Run 1 (first=1) ramps the supply with the code at 31, lets the bias settle with a coarse
* step and then applies the tone. Run 2 (first=0) starts settled at code 0 with the tone on
* and steps the code to 31 at step_at.
.param first=1
.param ramp=1u
.param settle=4u
.param step_at=200n
.param tone={sqrt(8*50*1e-3*10**(-50/10))}

* supply ramp and reference
vdd vdd 0 PWL(0 {(1-first)*vdd} {ramp} {vdd})
biref vdd iref i=10u*(0.7*(temper+273.15)/300.15+0.3)*max(1-first, min(1, time/{ramp}))

* code drivers through 1 kohm, 100 ps edges
.param t_hold={first*ramp + (1-first)*(step_at-1n)}
vcode c 0 PWL(0 0 {t_hold} {first*vdd} {t_hold+1n} {first*vdd} {t_hold+1n+100p} {vdd})
rcode0 c code0 1k
rcode1 c code1 1k
rcode2 c code2 1k
rcode3 c code3 1k
rcode4 c code4 1k
rtest test_en 0 1k

* -50 dBm available from 50 ohm
vsrc src 0 SIN(0 {tone} 403.5e6 {first*settle})
rsrc src rfin 50

rmix out 0 5k
cmix out 0 0.5p
ctester tout tester 10n
rtester tester 0 50

xdut rfin out tout code0 code1 code2 code3 code4 test_en iref vdd 0 mitvga

.control
set num_threads=1
let period = 1/403.5e6
let w0 = 2*pi*403.5e6

* run 1: gain over the last 40 of 80 cycles
let t_end = 4u + 80*period
let t_from = t_end - 40*period
tran 20p $&t_end 0 50p
linearize v(out) v(rfin)
let out_i = v(out)*sin(w0*time)
let out_q = v(out)*cos(w0*time)
let in_i = v(rfin)*sin(w0*time)
let in_q = v(rfin)*cos(w0*time)
meas tran a_out_i integ out_i from=$&t_from to=$&t_end
meas tran a_out_q integ out_q from=$&t_from to=$&t_end
meas tran a_in_i integ in_i from=$&t_from to=$&t_end
meas tran a_in_q integ in_q from=$&t_from to=$&t_end
let gain = db(sqrt(a_out_i^2 + a_out_q^2)/sqrt(a_in_i^2 + a_in_q^2))
echo "gain_db = $&gain"
destroy all

* run 2: gain in windows of 10 cycles after the code step
alterparam first=0
reset
tran 20p 2.7u 0 50p
linearize v(out) v(rfin)
let vo = v(out)
let vi = v(rfin)
let sw = sin(w0*time)
let cw = cos(w0*time)
let windows = 100
let window_gain = vector(100)

* A window holds a whole number of cycles only to within one sample, so each
* product has its window mean taken out, or the DC at out leaks into the result.
let dt = time[1] - time[0]
let k = 0
while k < windows
  let a = floor((200n + k*10*period)/dt)
  let b = floor((200n + (k + 1)*10*period)/dt)
  let o_i = mean(vo[a,b]*sw[a,b]) - mean(vo[a,b])*mean(sw[a,b])
  let o_q = mean(vo[a,b]*cw[a,b]) - mean(vo[a,b])*mean(cw[a,b])
  let i_i = mean(vi[a,b]*sw[a,b]) - mean(vi[a,b])*mean(sw[a,b])
  let i_q = mean(vi[a,b]*cw[a,b]) - mean(vi[a,b])*mean(cw[a,b])
  let window_gain[k] = db(sqrt(o_i^2 + o_q^2)/sqrt(i_i^2 + i_q^2))
  let k = k + 1
end
let final = window_gain[99]
let settled_from = 0
let k = 0
while k < windows
  if abs(window_gain[k] - final) > 0.1
    let settled_from = (k + 1)*10*period
  end
  let k = k + 1
end
let settle_us = settled_from*1e6
let step_gain = final
echo "gain_after_step_db = $&step_gain"
echo "settle_after_step_us = $&settle_us"
.endc
.end
