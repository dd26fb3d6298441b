mitvga whole-circuit transient from the supply ramp, with the gain code loaded through the register block
.include ../cells/core.spice
.include ../cells/mitvga.spice

* One transient, since the Icarus simulation inside d_cosim can't be restarted by reset. The
* supply ramps with the register block in reset, frame A writes code 31 and the tone starts
* at 4 us, so the gain is read with the bias settled. Frame B then writes code 0 and frame C
* writes code 31 again, whose last rising edge of sclk is t_write_c.
.param ramp=1u
.param t_reset=1.2u
.param t_a=1.525u
.param t_b=3.225u
.param t_c=4.925u
.csparam t_write_c={t_c+1.5255u}
.param settle=4u
.param tone={sqrt(8*50*1e-3*10**(-50/10))}

* supply ramp and reference
vdd vdd 0 PWL(0 0 {ramp} {vdd})
biref vdd iref i=10u*(0.7*(temper+273.15)/300.15+0.3)*min(1, time/{ramp})

* serial port, 10 MHz
* sclk runs throughout, as on a bus shared with other devices, so the block must ignore it
* while cs_n is high. Each frame starts 25 ns before a rising edge of sclk, sdi changes on
* falling edges, and the write completes on the 16th rising edge, 1.5255 us after the start.
vsclk sclk 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
vrst rst_n 0 PWL(0 0 {t_reset} 0 {t_reset+1n} {vdd})
vcs cs_n 0 PWL(0 {vdd} {t_a} {vdd} {t_a+1n} 0 {t_a+1.6u} 0 {t_a+1.6u+1n} {vdd}
+ {t_b} {vdd} {t_b+1n} 0 {t_b+1.6u} 0 {t_b+1.6u+1n} {vdd}
+ {t_c} {vdd} {t_c+1n} 0 {t_c+1.6u} 0 {t_c+1.6u+1n} {vdd})

* frames A and C carry 0x001F (write, address 0, code 31), frame B 0x0000
vsdi sdi 0 PWL(0 0 {t_a+1.075u} 0 {t_a+1.075u+1n} {vdd} {t_a+1.6u} {vdd} {t_a+1.6u+1n} 0
+ {t_c+1.075u} 0 {t_c+1.075u+1n} {vdd} {t_c+1.6u} {vdd} {t_c+1.6u+1n} 0)

* register block in Icarus, pins as one vector each way, most significant bit first
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ctrl_cosim"]
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_pins dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
aspi [rst_n cs_n sclk sdi] [rst_n_d cs_n_d sclk_d sdi_d] to_logic
actrl [rst_n_d cs_n_d sclk_d sdi_d] [sdo_d test_en_d code4_d code3_d code2_d code1_d code0_d] ctrl
apins [test_en_d code4_d code3_d code2_d code1_d code0_d] [test_en_l code4_l code3_l code2_l code1_l code0_l] to_pins

* logic outputs into the IP through 1 kohm
rtest test_en_l test_en 1k
rcode4 code4_l code4 1k
rcode3 code3_l code3 1k
rcode2 code2_l code2 1k
rcode1 code1_l code1 1k
rcode0 code0_l code0 1k

* -50 dBm available from 50 ohm
vsrc src 0 SIN(0 {tone} 403.5e6 {settle})
rsrc src rfin 50

rmix out 0 5k
cmix out 0 0.5p
ctester tout tester 10n
rtester tester 0 50

xdut rfin out tout code0 code1 code2 code3 code4 test_en iref vdd 0 vdd 0 mitvga

.control
set num_threads=1
.include measure/tone.sp
let period = 1/403.5e6
let w0 = 2*pi*403.5e6
let t_read = 4u + 80*period
let t_from = t_read - 40*period
let t_step = t_write_c + 5n
let windows = 60
let t_end = t_step + windows*10*period + 10n
tran 20p $&t_end 0 50p

* code at the pins during the gain reading
meas tran code0_v find v(code0) at=$&t_read
meas tran code1_v find v(code1) at=$&t_read
meas tran code2_v find v(code2) at=$&t_read
meas tran code3_v find v(code3) at=$&t_read
meas tran code4_v find v(code4) at=$&t_read
meas tran test_en_v find v(test_en) at=$&t_read
meas tran vdd_v find v(vdd) at=$&t_read
let half = vdd_v/2
let code_loaded = (code0_v gt half) + 2*(code1_v gt half) + 4*(code2_v gt half) + 8*(code3_v gt half) + 16*(code4_v gt half)
let test_en_loaded = test_en_v gt half
echo "code_loaded = $&code_loaded"
echo "test_en_loaded = $&test_en_loaded"

* code between frames B and C
let t_before = t_step - 100n
meas tran code4_b find v(code4) at=$&t_before
meas tran code0_b find v(code0) at=$&t_before
let code_before_step_low = (code4_b lt half)*(code0_b lt half)
echo "code_before_step_low = $&code_before_step_low"

linearize v(out) v(rfin)
let vo = v(out)
let vi = v(rfin)
let sw = sin(w0*time)
let cw = cos(w0*time)
let dt = time[1] - time[0]

* gain over the last 40 of 80 cycles after the tone starts
let a = floor(t_from/dt)
let b = floor(t_read/dt)
let gain = tone_gain_db(vo[a,b], vi[a,b], sw[a,b], cw[a,b])
echo "gain_db = $&gain"

* gain in windows of 10 cycles after the write of code 31
let window_gain = vector(windows)
let k = 0
while k < windows
  let a = floor((t_step + k*10*period)/dt)
  let b = floor((t_step + (k + 1)*10*period)/dt)
  let window_gain[k] = tone_gain_db(vo[a,b], vi[a,b], sw[a,b], cw[a,b])
  let k = k + 1
end
let final = window_gain[windows - 1]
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
