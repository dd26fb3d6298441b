mitvga input 1 dB compression at 403.5 MHz, code 31, from one transient power staircase
.include ../cells/core.spice
.include ../cells/mitvga.spice

* The fundamental is taken over the last 20 cycles of each step.
.include measure/staircase.sp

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

* 50 ohm source
rsrc src rfin 50

rmix out 0 5k
cmix out 0 0.5p
ctester tout tester 10n
rtester tester 0 50

xdut rfin out tout code0 code1 code2 code3 code4 test_en iref vdd 0 vdd 0 mitvga

.control
set num_threads=1
.include measure/tone.sp
save v(out) v(rfin) @m.xdut.xlna.xout.xsn.msky130_fd_pr__nfet_01v8[id]
.include measure/compression.sp

* sink current at -30 dBm, over the same window as the gain
let out_sink = @m.xdut.xlna.xout.xsn.msky130_fd_pr__nfet_01v8[id]
let b = floor(11*dwell/dt)
let a = floor((11*dwell - 20*period)/dt)
let out_min = 1000*vecmin(out_sink[a,b])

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
