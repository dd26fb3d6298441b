mitvga noise bench method on matched resistive 3 dB and 6 dB pads
* The same source, temperature shift and noise-factor arithmetic as the noise bench, with a
* matched tee pad in place of the LNA. With the pad held at 290 K as well, the noise figure
* must equal the attenuation at any circuit temperature. A pad at the circuit's own
* temperature T must read 1 + (L - 1) T / 290.

.param z0=50
.param k3={10**(3/20)}
.param k6={10**(6/20)}

btemp celsius 0 v=temper
rtemp celsius 0 1k noisy=0

* 3 dB pad
vsrc3 src3 0 dc 0 ac 1
rsrc3 src3 in3 {z0}
rser3a in3 mid3 {z0*(k3-1)/(k3+1)}
rsh3 mid3 0 {2*z0*k3/(k3*k3-1)}
rser3b mid3 out3 {z0*(k3-1)/(k3+1)}
rload3 out3 0 {z0} noisy=0

* 6 dB pad
vsrc6 src6 0 dc 0 ac 1
rsrc6 src6 in6 {z0}
rser6a in6 mid6 {z0*(k6-1)/(k6+1)}
rsh6 mid6 0 {2*z0*k6/(k6*k6-1)}
rser6b mid6 out6 {z0*(k6-1)/(k6+1)}
rload6 out6 0 {z0} noisy=0

.control
set num_threads=1
op
let kelvin = v(celsius) + 273.15
let shift = 16.85 - v(celsius)
let expected_hot3 = 10*log10(1 + (10^0.3 - 1)*kelvin/290)
let expected_hot6 = 10*log10(1 + (10^0.6 - 1)*kelvin/290)

* pads at the circuit temperature, sources at 290 K
alter rsrc3 dtemp = $&shift
alter rsrc6 dtemp = $&shift
noise v(out3) vsrc3 lin 1 403.5e6 403.5e6 1
let hot3 = 10*log10(onoise_spectrum^2/onoise_rsrc3^2)
noise v(out6) vsrc6 lin 1 403.5e6 403.5e6 1
let hot6 = 10*log10(onoise_spectrum^2/onoise_rsrc6^2)

* pads at 290 K too
alter rser3a dtemp = $&op1.shift
alter rsh3 dtemp = $&op1.shift
alter rser3b dtemp = $&op1.shift
alter rser6a dtemp = $&op1.shift
alter rsh6 dtemp = $&op1.shift
alter rser6b dtemp = $&op1.shift
noise v(out3) vsrc3 lin 1 403.5e6 403.5e6 1
let nf3 = 10*log10(onoise_spectrum^2/onoise_rsrc3^2)
noise v(out6) vsrc6 lin 1 403.5e6 403.5e6 1
let nf6 = 10*log10(onoise_spectrum^2/onoise_rsrc6^2)

echo "nf_pad3_db = $&noise3.nf3"
echo "nf_pad6_db = $&noise4.nf6"
let error3 = noise1.hot3 - op1.expected_hot3
let error6 = noise2.hot6 - op1.expected_hot6
echo "nf_own_temp_pad3_db = $&noise1.hot3"
echo "nf_own_temp_pad6_db = $&noise2.hot6"
echo "nf_own_temp_pad3_error_db = $&error3"
echo "nf_own_temp_pad6_error_db = $&error6"
.endc
.end
