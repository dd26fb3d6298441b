mitvga input 1 dB compression at 403.5 MHz, code 31, from one transient power staircase
.include ../cells/core.spice
.include ../cells/mitvga.spice

* Staircase from -40 to -14 dBm of available power in 1 dB steps, 60 cycles a step.
* The fundamental is taken over the last 20 cycles of each step.
.param f0=403.5e6
.param dwell={60/f0}

* supply and reference
vdd vdd 0 {vdd}
biref vdd iref i=10u*(0.7*(temper+273.15)/300.15+0.3)

* code 31, normal mode, through 1 kohm
vhigh high 0 {vdd}
rcode0 high code0 1k
rcode1 high code1 1k
rcode2 high code2 1k
rcode3 high code3 1k
rcode4 high code4 1k
rtest test_en 0 1k

* EMF amplitude for available power P from 50 ohm is sqrt(8*50*P)
.func emf(dbm) {sqrt(8*50*1e-3*10**(dbm/10))}
vlevel level 0 PWL(
+ {0*dwell} {emf(-40)} {1*dwell-1p} {emf(-40)} {1*dwell} {emf(-39)} {2*dwell-1p} {emf(-39)}
+ {2*dwell} {emf(-38)} {3*dwell-1p} {emf(-38)} {3*dwell} {emf(-37)} {4*dwell-1p} {emf(-37)}
+ {4*dwell} {emf(-36)} {5*dwell-1p} {emf(-36)} {5*dwell} {emf(-35)} {6*dwell-1p} {emf(-35)}
+ {6*dwell} {emf(-34)} {7*dwell-1p} {emf(-34)} {7*dwell} {emf(-33)} {8*dwell-1p} {emf(-33)}
+ {8*dwell} {emf(-32)} {9*dwell-1p} {emf(-32)} {9*dwell} {emf(-31)} {10*dwell-1p} {emf(-31)}
+ {10*dwell} {emf(-30)} {11*dwell-1p} {emf(-30)} {11*dwell} {emf(-29)} {12*dwell-1p} {emf(-29)}
+ {12*dwell} {emf(-28)} {13*dwell-1p} {emf(-28)} {13*dwell} {emf(-27)} {14*dwell-1p} {emf(-27)}
+ {14*dwell} {emf(-26)} {15*dwell-1p} {emf(-26)} {15*dwell} {emf(-25)} {16*dwell-1p} {emf(-25)}
+ {16*dwell} {emf(-24)} {17*dwell-1p} {emf(-24)} {17*dwell} {emf(-23)} {18*dwell-1p} {emf(-23)}
+ {18*dwell} {emf(-22)} {19*dwell-1p} {emf(-22)} {19*dwell} {emf(-21)} {20*dwell-1p} {emf(-21)}
+ {20*dwell} {emf(-20)} {21*dwell-1p} {emf(-20)} {21*dwell} {emf(-19)} {22*dwell-1p} {emf(-19)}
+ {22*dwell} {emf(-18)} {23*dwell-1p} {emf(-18)} {23*dwell} {emf(-17)} {24*dwell-1p} {emf(-17)}
+ {24*dwell} {emf(-16)} {25*dwell-1p} {emf(-16)} {25*dwell} {emf(-15)} {26*dwell-1p} {emf(-15)}
+ {26*dwell} {emf(-14)} {27*dwell} {emf(-14)})
bsrc src 0 v=v(level)*sin(2*pi*403.5e6*time)
rsrc src rfin 50

rmix out 0 5k
cmix out 0 0.5p
ctester tout tester 10n
rtester tester 0 50

xdut rfin out tout code0 code1 code2 code3 code4 test_en iref vdd 0 vdd 0 mitvga

.control
set num_threads=1
let period = 1/403.5e6
let dwell = 60*period
let w0 = 2*pi*403.5e6
let t_stop = 27*dwell
save v(out) v(rfin) @m.xdut.xlna.xout.xsn.msky130_fd_pr__nfet_01v8[id]
tran 20p $&t_stop 0 50p
linearize v(out) v(rfin) @m.xdut.xlna.xout.xsn.msky130_fd_pr__nfet_01v8[id]
let vo = v(out)
let out_sink = @m.xdut.xlna.xout.xsn.msky130_fd_pr__nfet_01v8[id]
let sw = sin(w0*time)
let cw = cos(w0*time)
let dt = time[1] - time[0]

* fundamentals of out and rfin over the last 20 cycles of each step, gain as V(out) over V(rfin)
let vi = v(rfin)
let gain = vector(27)
let level = vector(27) - 40
let k = 0
while k < 27
  let b = floor((k + 1)*dwell/dt)
  let a = floor(((k + 1)*dwell - 20*period)/dt)
  let o_i = mean(vo[a,b]*sw[a,b]) - mean(vo[a,b])*mean(sw[a,b])
  let o_q = mean(vo[a,b]*cw[a,b]) - mean(vo[a,b])*mean(cw[a,b])
  let i_i = mean(vi[a,b]*sw[a,b]) - mean(vi[a,b])*mean(sw[a,b])
  let i_q = mean(vi[a,b]*cw[a,b]) - mean(vi[a,b])*mean(cw[a,b])
  let gain[k] = db(sqrt(o_i^2 + o_q^2)/sqrt(i_i^2 + i_q^2))
  if level[k] = -30
    let out_min = 1000*vecmin(out_sink[a,b])
  end
  let k = k + 1
end

* first level 1 dB under the small-signal gain, interpolated in dB
let small = gain[0]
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
let gain_max = vecmax(gain) - small
print level gain
echo "small_signal_gain_db = $&small"
echo "out_sink_min_ma = $&out_min"
echo "expansion_max_db = $&gain_max"
if found = 1
  echo "ip1db_top_dbm = $&ip1db"
else
  echo "no 1 dB compression up to -14 dBm, so no ip1db_top_dbm figure"
end
.endc
.end
