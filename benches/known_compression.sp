mitvga compression method on a cubic limiter of known 1 dB point
* The p1db bench's staircase, demodulation and interpolation, with a limiter
* out = a1 vin - a3 vin^3 in place of the LNA. Its fundamental is a1 A (1 - u) for an input
* amplitude A, with u = 3/4 (a3/a1) A^2, and the input is matched, so A is half the EMF.
* The method takes its reference gain at the first step (-40 dBm), where u0 is 0.0019, so the
* level it must find is where 1 - u = 10^-0.05 (1 - u0). What is left is the interpolation's
* own error between 1 dB steps.
.param a1=10
.param a3=2520
.csparam limiter_a1={a1}
.csparam limiter_a3={a3}

.include measure/staircase.sp
rsrc src rfin 50
rterm rfin 0 50
bout out 0 v={a1}*v(rfin) - {a3}*v(rfin)^3
rout out 0 1k

.control
set num_threads=1
.include measure/tone.sp
save v(out) v(rfin)
.include measure/compression.sp

let ratio = 3/4*limiter_a3/limiter_a1
let u0 = ratio*2*50*1e-3*10^(-4)
let u1 = 1 - 10^(-0.05)*(1 - u0)
let amplitude_sq = u1/ratio
let expected = 10*log10(amplitude_sq/(2*50)/1e-3)
let error = ip1db - expected
echo "small_signal_gain_db = $&small"
if found = 1
  echo "ip1db_dbm = $&ip1db"
  echo "ip1db_expected_dbm = $&expected"
  echo "ip1db_error_db = $&error"
else
  echo "no 1 dB compression up to -14 dBm, so no ip1db_dbm figure"
end
.endc
.end
