mitvga stability method on a loop of known phase margin
* The stability bench's probe and margin arithmetic on an inverting loop of unity-gain
* buffers and RC sections: a high-pass corner z, poles p1 and p2, and a 1 kohm source
* driving a 10 kohm load at the probe. The loop gain is k (10/11) (s/z)/(1 + s/z) /
* ((1 + s/p1)(1 + s/p2)). With p2 at the crossing fc and p1 at fc/3, and k set so that
* the magnitude is exactly 1 at fc, the margin there is 180 - 45 - atan(3) + atan(z/fc)
* degrees. The low crossing has the larger margin, so the bench's minimum is this one.
.param fc=100e6
.param fz=2e6
.param twopi=6.283185307179586
.param k={sqrt(2)*sqrt(10)*sqrt(1 + (fz/fc)**2)*11/10}
.csparam loop_fc={fc}
.csparam loop_fz={fz}

ein n1 0 fb 0 {-k}
chp n1 n2 {1/(twopi*fz*1k)}
rhp n2 0 1k
e2 n3 0 n2 0 1
r1 n3 n4 1k
c1 n4 0 {1/(twopi*fc/3*1k)}
e3 n5 0 n4 0 1
r2 n5 n6 1k
c2 n6 0 {1/(twopi*fc*1k)}
e4 drive 0 n6 0 1
rout drive o1 1k
rload fb 0 10k

vprobe o1 fb dc 0 ac 1
iprobe 0 o1 dc 0 ac 0

.control
set num_threads=1
.include measure/loop_margin.sp
let expected = 180 - 45 - 180/pi*atan(3) + 180/pi*atan(loop_fz/loop_fc)
let error = pm - expected
let f_error = (f_fall - loop_fc)/loop_fc
echo "pm_deg = $&pm"
echo "pm_rise_deg = $&pm_rise"
echo "pm_expected_deg = $&expected"
echo "pm_error_deg = $&error"
echo "crossing_error = $&f_error"
.endc
.end
