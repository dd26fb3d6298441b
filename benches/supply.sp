mitvga supply current at code 31 in normal mode, from a transient, and every mirror ratio
.include ../cells/core.spice
.include ../cells/mitvga.spice

.param ramp=1u

* The block's own supply feeds nothing else, so its current is the block's alone.
vdd vdd 0 PWL(0 0 {ramp} {vdd})
vbench bench 0 PWL(0 0 {ramp} {vdd})
biref bench iref_in i=10u*(0.7*(temper+273.15)/300.15+0.3)*min(1, time/{ramp})
viref iref_in iref 0

* code 31 through 1 kohm; normal mode to 6 us, then test mode
rcode0 bench code0 1k
rcode1 bench code1 1k
rcode2 bench code2 1k
rcode3 bench code3 1k
rcode4 bench code4 1k
vtest test_drive 0 PWL(0 0 6u 0 6.02u {vdd})
rtest test_drive test_en 1k

* quiet input
rsrc rfin 0 50

rmix out 0 5k
cmix out 0 0.5p
ctester tout tester 10n
rtester tester 0 50

xdut rfin out tout code0 code1 code2 code3 code4 test_en iref vdd 0 vdd 0 mitvga

.control
set num_threads=1
save i(vdd) i(viref)
+ @m.xdut.xlna.xgv.xm8.msky130_fd_pr__nfet_01v8[id] @m.xdut.xlna.xdac.xm8r.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xlna.xbias.xpm2c.msky130_fd_pr__pfet_01v8[id] @m.xdut.xlna.xbias.xprepc.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xlna.xbias.xpisbc.msky130_fd_pr__pfet_01v8[id] @m.xdut.xlna.xbias.xpoutc.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xlna.xbias.xndacc.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xlna.xout.xd2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xlna.xout.xsn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xlna.xout.xls.msky130_fd_pr__nfet_01v8[id] @m.xdut.xlna.xout.xst.msky130_fd_pr__nfet_01v8[id]
tran 5n 9u 0 20n
meas tran idd_avg avg i(vdd) from=5u to=6u
meas tran i_m8 avg @m.xdut.xlna.xgv.xm8.msky130_fd_pr__nfet_01v8[id] from=5u to=6u
meas tran i_m8r avg @m.xdut.xlna.xdac.xm8r.msky130_fd_pr__nfet_01v8[id] from=5u to=6u
let idd = -1000*idd_avg
echo "idd_top_ma = $&idd"

* M8 is 4 times its replica M8r. The core's own mirrors are extracted and renumbered, so
* their ratios are read on the schematic (signoff sim ... --schematic) and not here.
let ratio_m8 = i_m8/(4*i_m8r)
echo "m8_mirror_ratio = $&ratio_m8"

* bias outputs against iref: ib_m2, ib_isb and ib_dac 1:1, ib_rep and ib_out 5:1
meas tran i_ref avg i(viref) from=5u to=6u
meas tran i_bias_m2 avg @m.xdut.xlna.xbias.xpm2c.msky130_fd_pr__pfet_01v8[id] from=5u to=6u
meas tran i_bias_rep avg @m.xdut.xlna.xbias.xprepc.msky130_fd_pr__pfet_01v8[id] from=5u to=6u
meas tran i_bias_isb avg @m.xdut.xlna.xbias.xpisbc.msky130_fd_pr__pfet_01v8[id] from=5u to=6u
meas tran i_bias_out avg @m.xdut.xlna.xbias.xpoutc.msky130_fd_pr__pfet_01v8[id] from=5u to=6u
meas tran i_bias_dac avg @m.xdut.xlna.xbias.xndacc.msky130_fd_pr__nfet_01v8[id] from=5u to=6u
let ratio_bias_m2 = abs(i_bias_m2/i_ref)
let ratio_bias_rep = abs(i_bias_rep/(5*i_ref))
let ratio_bias_isb = abs(i_bias_isb/i_ref)
let ratio_bias_out = abs(i_bias_out/(5*i_ref))
let ratio_bias_dac = abs(i_bias_dac/i_ref)
echo "bias_m2_ratio = $&ratio_bias_m2"
echo "bias_rep_ratio = $&ratio_bias_rep"
echo "bias_isb_ratio = $&ratio_bias_isb"
echo "bias_out_ratio = $&ratio_bias_out"
echo "bias_dac_ratio = $&ratio_bias_dac"

* output buffer against XD2: sink 12:1 and level shift 2:5, then the test sink 252:1 in test mode
meas tran i_d2 avg @m.xdut.xlna.xout.xd2.msky130_fd_pr__nfet_01v8[id] from=5u to=6u
meas tran i_sink avg @m.xdut.xlna.xout.xsn.msky130_fd_pr__nfet_01v8[id] from=5u to=6u
meas tran i_shift avg @m.xdut.xlna.xout.xls.msky130_fd_pr__nfet_01v8[id] from=5u to=6u
meas tran i_d2_test avg @m.xdut.xlna.xout.xd2.msky130_fd_pr__nfet_01v8[id] from=8u to=9u
meas tran i_test_sink avg @m.xdut.xlna.xout.xst.msky130_fd_pr__nfet_01v8[id] from=8u to=9u
let ratio_sink = i_sink/(12*i_d2)
let ratio_shift = i_shift/(0.4*i_d2)
let ratio_test_sink = i_test_sink/(252*i_d2_test)
echo "out_sink_ratio = $&ratio_sink"
echo "out_shift_ratio = $&ratio_shift"
echo "out_test_sink_ratio = $&ratio_test_sink"
.endc
.end
