mitvga supply current at code 31 in normal mode, from a transient
.include ../cells/core.spice
.include ../cells/mitvga.spice

.param ramp=1u

* The block's own supply feeds nothing else, so its current is the block's alone.
vdd vdd 0 PWL(0 0 {ramp} {vdd})
vbench bench 0 PWL(0 0 {ramp} {vdd})
biref bench iref i=10u*(0.7*(temper+273.15)/300.15+0.3)*min(1, time/{ramp})

* code 31, normal mode, through 1 kohm
rcode0 bench code0 1k
rcode1 bench code1 1k
rcode2 bench code2 1k
rcode3 bench code3 1k
rcode4 bench code4 1k
rtest test_en 0 1k

* quiet input
rsrc rfin 0 50

rmix out 0 5k
cmix out 0 0.5p
ctester tout tester 10n
rtester tester 0 50

xdut rfin out tout code0 code1 code2 code3 code4 test_en iref vdd 0 mitvga

.control
set num_threads=1
save i(vdd) @m.xdut.xlna.xgv.xm8.msky130_fd_pr__nfet_01v8[id] @m.xdut.xlna.xdac.xm8r.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xlna.xcore.xin.xm4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xlna.xcore.xin.xm4r.msky130_fd_pr__nfet_01v8[id]
tran 5n 6u 0 20n
meas tran idd_avg avg i(vdd) from=5u to=6u
meas tran i_m8 avg @m.xdut.xlna.xgv.xm8.msky130_fd_pr__nfet_01v8[id] from=5u to=6u
meas tran i_m8r avg @m.xdut.xlna.xdac.xm8r.msky130_fd_pr__nfet_01v8[id] from=5u to=6u
meas tran i_m4 avg @m.xdut.xlna.xcore.xin.xm4.msky130_fd_pr__nfet_01v8[id] from=5u to=6u
meas tran i_m4r avg @m.xdut.xlna.xcore.xin.xm4r.msky130_fd_pr__nfet_01v8[id] from=5u to=6u
let idd = -1000*idd_avg
echo "idd_top_ma = $&idd"

* mirror ratios: M8 is 4 times its replica M8r, M4 24 times M4r
let ratio_m8 = i_m8/(4*i_m8r)
let ratio_m4 = i_m4/(24*i_m4r)
echo "m8_mirror_ratio = $&ratio_m8"
echo "m4_mirror_ratio = $&ratio_m4"
.endc
.end
