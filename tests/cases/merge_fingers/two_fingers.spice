* core, extracted by Magic
.subckt core d g s vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.5 ps=2.5 w=2 l=0.15
X1 s g d vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=2.7 as=0.1 ps=2.1 w=2 l=0.15
X2 d s vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.15
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.15
X4 d d d vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.2 as=0.9 ps=6.0 w=2 l=0.15
X5 d g s vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.3
X6 g d vss sky130_fd_pr__res_high_po_0p35 l=5
X7 d s sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 d vss 1.5e-15
.ends core
