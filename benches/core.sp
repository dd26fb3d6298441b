mitvga core alone: S11 and gain from rfin to b1 at 403.5 MHz
.include ../cells/core.spice

* The bias currents come from the bench with iref's law (10, 50 and 10 uA at 27 C, 70 % PTAT),
* as the bias block's mirrors deliver them. b1 is loaded by the gain stage's input at code 31,
* 2.6 kohm parallel 0.95 pF from the schematic, and the 40 fF of wire to it.
vdd vdd 0 {vdd}
bm2 vdd ib_m2 i=10u*(0.7*(temper+273.15)/300.15+0.3)
brep vdd ib_rep i=50u*(0.7*(temper+273.15)/300.15+0.3)
bisb vdd ib_isb i=10u*(0.7*(temper+273.15)/300.15+0.3)

* 50 ohm source, pad and ESD, and the wire to the core
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
cpad rfin 0 0.5p
cwire rfin 0 60f

rgain b1 0 2.6k
cgain b1 0 0.99p

xcore rfin o1 o1 b1 ib_m2 ib_rep ib_isb vdd 0 core

.control
set num_threads=1
ac lin 11 401e6 406e6
let s11 = db(2*v(rfin)/v(src) - 1)
let s11_worst = vecmax(s11)
let core_db = db(v(b1)/v(rfin))
let core_gain = core_db[5]
echo "s11_db = $&s11_worst"
echo "gain_db = $&core_gain"
.endc
.end
