* loop gain by Tian's probe: vprobe from o1 (driving side) to fb, iprobe into o1
* Runs the voltage and then the current injection, and leaves loop_db, loop_deg, dc_gain,
* f_rise, f_fall, pm_rise, pm_fall and pm in the second plot. The AC couplings make the loop
* gain rise through 0 dB at low frequency and fall through it near 1 GHz, so the margin is
* taken at both crossings.
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1e5 1e11
let vx = v(o1)
let ix = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1e5 1e11
let loop = -1/(1 - 1/(2*(ac1.ix*v(o1) - ac1.vx*i(vprobe)) + ac1.vx + i(vprobe)))
let loop_db = db(loop)
let loop_deg = 180/pi*ph(loop)

let dc_gain = loop_db[0]
meas ac f_rise when loop_db=0 rise=1
meas ac f_fall when loop_db=0 fall=last
meas ac phase_rise find loop_deg at=f_rise
meas ac phase_fall find loop_deg at=f_fall
let pm_rise = 180 - abs(phase_rise)
let pm_fall = 180 - abs(phase_fall)
let pm = min(pm_rise, pm_fall)
