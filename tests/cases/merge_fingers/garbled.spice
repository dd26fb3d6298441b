* core, extracted by Magic
.subckt core d g s vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.5 ps=2.5 l=0.15
.ends core
