mitvga noise figure at 403.5 MHz, code 31
.include ../cells/core.spice
.include ../cells/mitvga.spice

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

* source and noiseless loads
* The source is moved to 290 K with dtemp once the circuit temperature is known. Its temp=
* instance value would not set its noise temperature in ngspice-45.
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
btemp celsius 0 v=temper
rtemp celsius 0 1k noisy=0
rmix out 0 5k noisy=0
cmix out 0 0.5p
ctester tout tester 10n
rtester tester 0 50 noisy=0

xdut rfin out tout code0 code1 code2 code3 code4 test_en iref vdd 0 vdd 0 mitvga

.control
set num_threads=1
op
let source_shift = 16.85 - v(celsius)
alter rsrc dtemp = $&source_shift
noise v(out) vsrc lin 1 403.5e6 403.5e6 1
setplot noise1
let total = onoise_spectrum^2
let source = onoise_rsrc^2
let factor = total/source
let nf = 10*log10(factor)
echo "nf_top_db = $&nf"
echo "noise_factor_top = $&factor"

* shares of the noise factor
* Devices inside the core are renumbered once it is extracted, so the core is read as the
* remainder, with the bias block and the later blocks' resistors in it. noise_contributions.txt
* holds every device's own share.
let share_m7 = onoise.m.xdut.xlna.xgv.xm7.msky130_fd_pr__pfet_01v8^2/source
let share_m8 = onoise.m.xdut.xlna.xgv.xm8.msky130_fd_pr__nfet_01v8^2/source
let share_follower = onoise.m.xdut.xlna.xout.xfn.msky130_fd_pr__nfet_01v8^2/source
let share_sink = onoise.m.xdut.xlna.xout.xsn.msky130_fd_pr__nfet_01v8^2/source
let share_remainder = factor - 1 - share_m7 - share_m8 - share_follower - share_sink
echo "share_remainder = $&share_remainder"
echo "share_m7 = $&share_m7"
echo "share_m8 = $&share_m8"
echo "share_out_follower = $&share_follower"
echo "share_out_sink = $&share_sink"
print all > noise_contributions.txt

* code 31 from 100 MHz to 2 GHz, for the datasheet's plots
* Without a summary ngspice keeps no device's share, so F is the input-referred noise over the
* 50 ohm source's own at 290 K.
noise v(out) vsrc dec 10 100e6 2e9
setplot noise2
let band_nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let band_points = length(frequency)
let k = 0
while k < band_points
  let f = frequency[k]
  let nf_k = band_nf[k]
  echo "band $&f $&nf_k"
  let k = k + 1
end
.endc
.end
