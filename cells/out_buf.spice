* mitvga output buffer: normal follower into out, test follower behind it into tout

.subckt out_buf o2 out tout test_en ib_out vdd vss vddt vsst

* AC coupling from o2
* The followers are AC coupled because o2 sits near 1.0 V at ss_cold, where a
* DC-coupled follower (VGS 0.85 V) would leave out near 0.15 V and no room for the sink.
* 3 x 1.0 pF, bottom plates on follower_gate
XCC1 o2 follower_gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCC2 o2 follower_gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCC3 o2 follower_gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 36 kohm gate feed, 0.11 us against the coupling caps
XRG gate_bias follower_gate vss sky130_fd_pr__res_high_po_0p35 l=35

* Normal follower
* L 0.2 rather than 0.15 halves the corner spread of gm at the PTAT current.
* gm 6.5 mS at 0.73 mA (sink plus mixer), gm/ID 8.9, L 0.2
XFN vdd follower_gate out out sky130_fd_pr__nfet_01v8 w=25 l=0.2 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
* 12:1 of XD2, 0.6 mA, gm/ID 11, L 0.5
XSN out sink_gate vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=60 ad=13.05 as=13.485 pd=107.4 ps=110.98

* Sink reference
* 50 uA from ib_out, gm/ID 11, L 0.5
XD2 ib_out ib_out vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 nf=5 ad=1.305 as=1.305 pd=10.74 ps=10.74
XRS ib_out sink_gate vss sky130_fd_pr__res_high_po_0p35 l=5
* 2 pF against the feedthrough of out through the sink's Cgd, worth 0.5 dB of gain
XCS1 sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCS2 sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Follower gate bias
* The gate bias hangs 0.2 V below vdd on a resistor and a sunk current, so no pfet
* source sits in its compliance path. A level shift up from XD2 fed by a pfet put
* that pfet at 0.14 V VDS at ss, 85 C and cost 24 % of its current.
* 2 x 5 kohm, test_ref 0.1 V below vdd for the test follower
XRT1 vdd test_ref vss sky130_fd_pr__res_high_po_0p35 l=5
XRT2 test_ref gate_bias vss sky130_fd_pr__res_high_po_0p35 l=5
* Cascode gate at vdd, so XLS sits near XD2's VDS.
XLSC gate_bias vdd shift_tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
* 2:5 of XD2, 20 uA
* Two fingers, not one, because the kit's corner shift of VT grows as 1/W, so a
* single-finger leg drifts 5 % from the five-finger XD2 at ff and ss.
XLS shift_tail sink_gate vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
* 1 pF, 16 MHz against vdd ripple
XCD gate_bias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Test path
* In test mode XFN also drives tap, and the test follower takes its input from there,
* so the tester reads the normal path itself. The test follower's 0.3 pF then loads
* out instead of o2, where it moved with the gain stage's load network.
* switch, 100 ohm on
XTS out enable tap vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XTD tap enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 8 x 1.0 pF, bottom plates on tap
* 8 pF rather than 4 pF halves the MIM corner's pull on the divider that these
* make with the test follower's input, to 0.04 dB.
XCT1 tap test_gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCT2 tap test_gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCT3 tap test_gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCT4 tap test_gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCT5 tap test_gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCT6 tap test_gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCT7 tap test_gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCT8 tap test_gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* test gate bias, test_ref in test mode and vss otherwise
XGP test_bias enable_n test_ref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGN test_bias enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRTG test_bias test_gate vss sky130_fd_pr__res_high_po_0p35 l=36
* Into the tester's 50 ohm the gain is gm R / (1 + gm R). With gm R near 5 rather
* than 2 it moves less than half as much with gm, which falls at ss and 85 C.
* gm 133 mS at 12.7 mA, gm/ID 10.5, L 0.2
XFT vddt test_gate tout tout sky130_fd_pr__nfet_01v8 w=600 l=0.2 nf=120 ad=87 as=88.45 pd=634.8 ps=645.38
* 252:1 of XD2 (21 x XSN), 12.7 mA in test mode, L 0.5
XST tout test_sink_gate vsst vss sky130_fd_pr__nfet_01v8 w=1890 l=0.5 nf=1260 ad=274.05 as=274.485 pd=2255.4 ps=2258.98
* keeper, under 1 uA, holds tout low in normal mode
XKT tout ib_out vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Test sink gate switch
XTN sink_gate enable test_sink_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP test_sink_gate enable_n sink_gate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTOFF test_sink_gate enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCTS test_sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* test_en buffer
XI1N enable_n test_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1P enable_n test_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2N enable enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2P enable enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends out_buf
