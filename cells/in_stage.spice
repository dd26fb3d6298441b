* in_stage: current-reuse inverter matched by an nfet follower in shunt feedback

.subckt in_stage rfin o1 fb ib_m2 ib_rep vdd vss

* input coupling, 72 pF
* Its series reactance (-j5.5 ohm) is small beside the 50 ohm match, which keeps S11 near
* -17 dB at the fast corners once the pad and the gate capacitance at x are added.
Xcin_1 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_2 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_3 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_4 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_5 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_6 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_7 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_8 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_9 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_10 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_11 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_12 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_13 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_14 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_15 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_16 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_17 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_18 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_19 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_20 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_21 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_22 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_23 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_24 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_25 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_26 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_27 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_28 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_29 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_30 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_31 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_32 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_33 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_34 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_35 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_36 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_37 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_38 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_39 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcin_40 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gate coupling, 32.4 pF to M3 and 23.4 pF to M4
Xcp_1 g3 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcp_2 g3 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcp_3 g3 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcp_4 g3 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcp_5 g3 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcp_6 g3 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcp_7 g3 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcp_8 g3 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcp_9 g3 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcp_10 g3 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcp_11 g3 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcp_12 g3 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcp_13 g3 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcp_14 g3 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcp_15 g3 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcp_16 g3 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcp_17 g3 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcp_18 g3 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcn_1 g4 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcn_2 g4 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcn_3 g4 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcn_4 g4 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcn_5 g4 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcn_6 g4 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcn_7 g4 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcn_8 g4 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcn_9 g4 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcn_10 g4 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcn_11 g4 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcn_12 g4 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcn_13 g4 x sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* inverter, PMOS half
* gm 16.9 mS at 1.39 mA, gm/ID 12.2, L 0.2
Xm3 o1 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=584 l=0.2 nf=292 ad=84.68 as=85.26 pd=668.68 ps=673.26
* load diode, 42/292 of M3
Xm3b o1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=0.2 nf=42 ad=12.18 as=12.76 pd=96.18 ps=100.76
Xrp o1 g3 vss sky130_fd_pr__res_high_po_0p35 l=14

* inverter, cascoded NMOS half
* gm 25.7 mS at 1.40 mA, gm/ID 18.3, L 0.15
Xm4 n4 g4 vss vss sky130_fd_pr__nfet_01v8 w=672 l=0.15 nf=336 ad=97.44 as=98.02 pd=769.44 ps=774.02
* cascode, gm 23.5 mS, gm/ID 16.8, L 0.3 so that M4 tracks M4r within 1 %
Xm4c o1 ib_rep n4 vss sky130_fd_pr__nfet_01v8 w=448 l=0.3 nf=224 ad=64.96 as=65.54 pd=512.96 ps=517.54

* load, nfet share
* The load is M3b plus M4l, each about 1/7 of M3 and of M4 at their current densities, so the
* gain is a ratio of like devices and moves under 0.06 dB from -20 to 85 C (a pfet diode alone
* let it rise 0.3 dB with heat). Cl and Rl put M4l's gate corner at 0.5 MHz, below the input
* loop's rising crossing.
Xcl_1 gl o1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcl_2 gl o1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcl_3 gl o1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcl_4 gl o1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xrl g4r gl vss sky130_fd_pr__res_high_po_0p35 l=40
* 45/336 of M4, gm 3.4 mS at 0.19 mA
Xm4l nl gl vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=45 ad=13.34 as=13.34 pd=105.34 ps=105.34
* cascode, 45/336 of M4c
Xm4lc o1 ib_rep nl vss sky130_fd_pr__nfet_01v8 w=60 l=0.3 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28

* replica stack, M4 = 28 x M4r and M4c = 28 x M4cr
* Rsh lifts the cascode gate by 0.3 V, so M4, M4l and M4r all sit near 0.24 V drain to
* source, and ib_rep stays near 1.1 V at ss_hot.
Xrsh ib_rep g4r vss sky130_fd_pr__res_high_po_0p69 l=12
* replica of M4c, 50 uA, L 0.3
Xm4cr g4r ib_rep d4r vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
* replica of M4, 50 uA, gm/ID 18.3, L 0.15
Xm4r d4r g4r vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
Xrn g4r g4 vss sky130_fd_pr__res_high_po_0p69 l=6
Xcgc ib_rep vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* shunt feedback follower
* M1's gate is AC coupled from fb and biased from ib_m2. With its gate at o1
* (0.68 V at ss_cold) an nfet follower would leave x no room for the sink.
Xcf g1 fb sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
Xrb1 ib_m2 g1 vss sky130_fd_pr__res_high_po_0p35 l=9.08
Xcb ib_m2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* gm 3.4 mS at 0.16 mA, gm/ID 22, L 0.15
* M1's channel noise enters x like the source's own. The kit's nfet gives about 1.2 x 4kT gm
* in weak inversion against 2.1 x 4kT gm at gm/ID 9, so M1 runs weak and short.
Xm1 vdd g1 x vss sky130_fd_pr__nfet_01v8 w=230 l=0.15 nf=115 ad=33.64 as=33.64 pd=265.64 ps=265.64

* sink at x, 16 x the ib_m2 diode
* Rs2 sets x through M1's gate bias. It is short so that ib_m2 stays near 1.05 V at ss_hot,
* where the bias block's pfet mirrors need 0.5 V.
Xrs2 ib_m2 d2r vss sky130_fd_pr__res_high_po_0p35 l=12
* mirror diode, 10 uA, gm/ID 19, L 0.5, ratio 1/16
Xm2d d2r d2r s2r vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
Xr2d s2r vss vss sky130_fd_pr__res_high_po_0p69 l=30.9
Xrf2 d2r g2 vss sky130_fd_pr__res_high_po_0p35 l=19.13
Xcf2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* gm 2.9 mS at 0.16 mA, L 0.5, 0.15 V across the 940 ohm source resistor
Xm2 x g2 s2 vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=80 ad=23.2 as=23.78 pd=183.2 ps=187.78
Xr2_1 s2 vss vss sky130_fd_pr__res_high_po_1p41 l=7
Xr2_2 s2 vss vss sky130_fd_pr__res_high_po_1p41 l=7

.ends in_stage
