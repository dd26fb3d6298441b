* staircase transient and its compression point
* Needs v(out) and v(rfin) saved, with the staircase source. Leaves vo, gain, level, small,
* gain_max, ip1db and found.
let period = 1/403.5e6
let dwell = 60*period
let w0 = 2*pi*403.5e6
let t_stop = 27*dwell
tran 20p $&t_stop 0 50p
linearize
let vo = v(out)
let vi = v(rfin)
let sw = sin(w0*time)
let cw = cos(w0*time)
let dt = time[1] - time[0]

* gain over the last 20 cycles of each step
let gain = vector(27)
let level = vector(27) - 40
let k = 0
while k < 27
  let b = floor((k + 1)*dwell/dt)
  let a = floor(((k + 1)*dwell - 20*period)/dt)
  let gain[k] = tone_gain_db(vo[a,b], vi[a,b], sw[a,b], cw[a,b])
  let k = k + 1
end

* first level 1 dB under the small-signal gain, interpolated in dB
let small = gain[0]
let gain_max = vecmax(gain) - small
let ip1db = 0
let found = 0
let k = 1
while k < 27
  if found = 0
    if gain[k] < small - 1
      let drop_a = small - gain[k - 1]
      let drop_b = small - gain[k]
      let ip1db = level[k - 1] + (1 - drop_a)/(drop_b - drop_a)
      let found = 1
    end
  end
  let k = k + 1
end
