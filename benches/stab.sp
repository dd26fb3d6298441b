mitvga input-loop phase margin with the input open, and Re(Zin)
.include ../cells/core.spice
.include ../cells/mitvga.spice

.param code=31
.param bit={floor(code/31)}

* supply and reference
vdd vdd 0 {vdd}
biref vdd iref i=10u*(0.7*(temper+273.15)/300.15+0.3)

* codes 0 and 31 only, so all bits move together
vcode c 0 {bit*vdd}
rcode0 c code0 1k
rcode1 c code1 1k
rcode2 c code2 1k
rcode3 c code3 1k
rcode4 c code4 1k
rtest test_en 0 1k

* Input open: the 1 Gohm only gives the pin a DC path. iin drives it for Zin.
ropen rfin 0 1g
iin 0 rfin dc 0 ac 0

rmix out 0 5k
cmix out 0 0.5p
ctester tout tester 10n
rtester tester 0 50

* Tian's probe between o1 (driving side) and fb (M1's gate)
vprobe o1 fb dc 0 ac 1
iprobe 0 o1 dc 0 ac 0

xdut rfin out tout code0 code1 code2 code3 code4 test_en iref o1 fb vdd 0 vdd 0 mitvga_open

.control
set num_threads=1
let pm_worst = 360
let rezin_worst = 1e9
foreach code_now 0 31
  alterparam code = $code_now
  reset

  * loop gain and margins at both crossings
  alter iin acmag=0
.include measure/loop_margin.sp
  echo "code $code_now loop gain at 100 kHz $&dc_gain dB, margin $&pm_rise deg at $&f_rise Hz, $&pm_fall deg at $&f_fall Hz"

  * input impedance with the loop closed
  alter iprobe acmag=0
  alter iin acmag=1
  ac dec 40 1e5 1e10
  let rezin = real(v(rfin))
  let rezin_min = vecmin(rezin)
  echo "code $code_now least Re(Zin) $&rezin_min ohm"
  setplot const
  if ac2.pm < pm_worst
    let pm_worst = ac2.pm
  end
  if ac3.rezin_min < rezin_worst
    let rezin_worst = ac3.rezin_min
  end
  destroy all
end
echo "pm_deg = $&pm_worst"
echo "rezin_min_ohm = $&rezin_worst"
.endc
.end
