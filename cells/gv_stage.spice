* mitvga gain-varying stage
.subckt gv_stage b1 o2 vg8 vg8c vdd vss

* inverter
* gm 5.5 mS at 362 uA (code 31), gm/ID 15, IC under 0.1, L 0.2 for gm/gds 36
XM7 o2 g7 vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=0.2 nf=240 ad=69.6 as=70.18 pd=549.6 ps=554.18
* gm 6.4 mS at 362 uA, gm/ID 18, L 0.2, 4 x M8cr
* Its width sets the pole at n8, which costs gain mostly at code 0 and so
* widens the step from code 0 to 1.
XM8c o2 vg8c n8 vss sky130_fd_pr__nfet_01v8 w=128 l=0.2 nf=64 ad=18.56 as=19.14 pd=146.56 ps=151.14
* gm 7.4 mS at 362 uA (code 31), gm/ID 20, IC 0.25, L 0.2, 4 x M8r
XM8 n8 g8 s8 vss sky130_fd_pr__nfet_01v8 w=360 l=0.2 nf=180 ad=52.2 as=52.78 pd=412.2 ps=416.78

* average-current hold
* Md has M8's size and its gate on vg8, so it sits in triode near 30 mV with a
* resistance near nVt over the stage current at every code. Half of the current
* that a large swing rectifies then gets through, which keeps the gain flat with
* level. All of it expands the gain, and none of it compresses the gain early.
XMd s8 vg8 vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.2 nf=180 ad=52.2 as=52.78 pd=412.2 ps=416.78
* 36 pF, so Md's resistance and noise stay off the signal
XCs1 s8 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCs2 s8 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCs3 s8 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCs4 s8 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCs5 s8 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCs6 s8 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCs7 s8 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCs8 s8 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCs9 s8 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCs10 s8 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCs11 s8 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCs12 s8 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCs13 s8 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCs14 s8 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCs15 s8 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCs16 s8 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCs17 s8 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCs18 s8 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCs19 s8 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCs20 s8 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* input coupling, 3 pF each
XC7a b1 g7 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XC7b b1 g7 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XC7c b1 g7 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XC8a b1 g8 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XC8b b1 g8 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XC8c b1 g8 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* gate bias, 21 kohm each
XR7 o2 g7 vss sky130_fd_pr__res_high_po_0p35 l=20
XR8 vg8 g8 vss sky130_fd_pr__res_high_po_0p35 l=20

* cascode gate decoupling
XCcas vg8c vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* o2 load, 316 ohm in series with 0.87 pF
* The gain is gm over the admittance at o2. The resistor and MIM are sized so
* that their corners cancel when both move the same way, as in the locked
* corners (res_high_po moves 14 % and this MIM 13 %). Alone, each still moves
* the gain by about 0.4 dB, and res high with cap low by 0.7 dB. Scaling the
* load's admittance moves the whole window: 10 % more (legs of l = 3.53 and
* MIMs of 15.74 um) lowers the gain by 0.6 dB at every code. The load is 5 % under
* that of the schematic's centre, which puts the extracted core's window in the middle.
XRo1 o2 o2_rc vss sky130_fd_pr__res_high_po_1p41 l=4.27
XRo2 o2 o2_rc vss sky130_fd_pr__res_high_po_1p41 l=4.27
XRo3 o2 o2_rc vss sky130_fd_pr__res_high_po_1p41 l=4.27
XRo4 o2 o2_rc vss sky130_fd_pr__res_high_po_1p41 l=4.27
XCoa o2_rc vss sky130_fd_pr__cap_mim_m3_1 w=14.62 l=14.62
XCob o2_rc vss sky130_fd_pr__cap_mim_m3_1 w=14.62 l=14.62

.ends gv_stage
