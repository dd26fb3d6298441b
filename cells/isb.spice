* isb: body-tied nfet follower from o1 to b1

.subckt isb o1 b1 ib_isb vdd vss

* gate coupling and bias, 10.8 pF
* M5's gate is AC coupled for the same reason as M1's. Driven from o1 at DC it
* would leave b1 near 0 V at ss_cold.
Xc5_1 g5 o1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc5_2 g5 o1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc5_3 g5 o1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc5_4 g5 o1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc5_5 g5 o1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc5_6 g5 o1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xrb5 ib_isb g5 vss sky130_fd_pr__res_high_po_0p35 l=9.08

* follower in its own p-well over deep n-well, body on b1
* gm 12.6 mS at 0.64 mA, gm/ID 19.7, L 0.15
Xm5 vdd g5 b1 b1 sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=100 ad=58 as=59.16 pd=429 ps=437.58

* sink, 66 x the ib_isb diode
* Rs6 sets b1 through M5's gate bias. It is short so that ib_isb stays near 1.1 V at
* ss_hot, where the bias block's pfet mirrors need 0.5 V.
Xrs6 ib_isb d6r vss sky130_fd_pr__res_high_po_0p35 l=6
* mirror diode, 10 uA, gm/ID 15.6, L 0.5, ratio 1/66
Xm6d d6r d6r s6r vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xr6d s6r vss vss sky130_fd_pr__res_high_po_0p35 l=18.9
Xrf6 d6r g6 vss sky130_fd_pr__res_high_po_0p35 l=19.13
Xcf6 g6 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* gm 9.8 mS at 0.64 mA, L 0.5, 0.2 V across the 300 ohm source resistor
Xm6 b1 g6 s6 vss sky130_fd_pr__nfet_01v8 w=264 l=0.5 nf=132 ad=38.28 as=38.86 pd=302.28 ps=306.86
Xr6_1 s6 vss vss sky130_fd_pr__res_high_po_1p41 l=1.4
Xr6_2 s6 vss vss sky130_fd_pr__res_high_po_1p41 l=1.4

.ends isb
