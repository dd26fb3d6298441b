mitvga tone demodulation on tones of known amplitude
* The chain bench's demodulation, timestep and windows, on two sources of known amplitude and
* phase. vin is 100 mV on 0.9 V, vout 1 V on 0.4 V with a 50 mV second harmonic, so the
* gain from vin to vout is 20 dB exactly.
vin in 0 SIN(0.9 0.1 403.5e6 0 0 40)
vfund fund 0 SIN(0.4 1.0 403.5e6 0 0 109)
vsecond out fund SIN(0 0.05 807e6 0 0 30)
rin in 0 1k
rout out 0 1k

.control
set num_threads=1
.include measure/tone.sp
let period = 1/403.5e6
let w0 = 2*pi*403.5e6
let t_end = 200*period
tran 20p $&t_end 0 50p
linearize v(out) v(in)
let vo = v(out)
let vi = v(in)
let sw = sin(w0*time)
let cw = cos(w0*time)
let dt = time[1] - time[0]

* 40 cycles, as the chain bench's gain reading
let a = floor(100*period/dt)
let b = floor(140*period/dt)
let amplitude = tone_amplitude(vi[a,b], sw[a,b], cw[a,b])
let amplitude_mv = 1000*amplitude
let amplitude_error = db(amplitude/0.1)
let gain = tone_gain_db(vo[a,b], vi[a,b], sw[a,b], cw[a,b])
echo "amplitude_mv = $&amplitude_mv"
echo "amplitude_error_db = $&amplitude_error"
echo "gain_db = $&gain"

* windows of 10 cycles, as the chain bench's settling reading
let worst = 0
let k = 0
while k < 15
  let a = floor((13*period + k*10*period)/dt)
  let b = floor((13*period + (k + 1)*10*period)/dt)
  let window_error = tone_gain_db(vo[a,b], vi[a,b], sw[a,b], cw[a,b]) - 20
  if abs(window_error) > abs(worst)
    let worst = window_error
  end
  let k = k + 1
end
echo "window_gain_error_db = $&worst"
.endc
.end
