* mitvga gain DAC with the replica bias of the gain stage
.subckt dac code0 code1 code2 code3 code4 ib_dac vg8 vg8c vdd vss

* reference diode
* 10 uA at 27 C out through ib_dac, gm/ID 13, L 2 for matching
XMref ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18

* pedestal, 9.2 units
* 20.75 uA, 83 fingers against the 40 of the reference
* Two fingers over 9 units hold the step from code 0 to 1 near 0.9 dB at every
* corner, which leaves room for mismatch, at a cost of 0.17 dB of range.
XMped vg8 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=83 l=2 nf=83 ad=12.18 as=12.18 pd=108.36 ps=108.36

* binary units, 2.25 uA (9 fingers) each
XMu0 unit0 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=2 nf=9 ad=1.45 as=1.45 pd=12.9 ps=12.9
XMu1 unit1 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=2 nf=18 ad=2.61 as=2.9 pd=23.22 ps=25.8
XMu2 unit2 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=2 nf=36 ad=5.22 as=5.51 pd=46.44 ps=49.02
XMu3 unit3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=2 nf=72 ad=10.44 as=10.73 pd=92.88 ps=95.46
XMu4 unit4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=2 nf=144 ad=20.88 as=21.17 pd=185.76 ps=188.34

* steering switches
* An off bit is dumped to vss rather than cut, so every unit stays in
* saturation with its drain near 0.9 V in both states and a code step
* leaves no unit node to recharge.
XMon0 vg8 code0_b unit0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMoff0 vss code0_buf unit0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMon1 vg8 code1_b unit1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XMoff1 vss code1_buf unit1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XMon2 vg8 code2_b unit2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
XMoff2 vss code2_buf unit2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
XMon3 vg8 code3_b unit3 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
XMoff3 vss code3_buf unit3 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
XMon4 vg8 code4_b unit4 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22
XMoff4 vss code4_buf unit4 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22

* code buffers
XMin0 code0_b code0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMip0 code0_b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbn0 code0_buf code0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbp0 code0_buf code0_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin1 code1_b code1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMip1 code1_b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbn1 code1_buf code1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbp1 code1_buf code1_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin2 code2_b code2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMip2 code2_b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbn2 code2_buf code2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbp2 code2_buf code2_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin3 code3_b code3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMip3 code3_b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbn3 code3_buf code3_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbp3 code3_buf code3_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin4 code4_b code4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMip4 code4_b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbn4 code4_buf code4_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbp4 code4_buf code4_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica of M8c over M8
* The DAC current enters the drain of M8cr, which also drives the gate of
* M8r. M8r then sits at vg8c minus the VGS of M8cr, as M8 sits under M8c.
* Two stacked diodes would put M8's drain at its own VGS (0.72 V at ss_cold)
* and leave M8c under 0.1 V.
* 20 to 90 uA, gm/ID 19 to 22, L 0.2, M8c / 4
XM8cr vg8 vg8c n8r vss sky130_fd_pr__nfet_01v8 w=32 l=0.2 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
* 20 to 90 uA, gm/ID 21 to 23, L 0.2, M8 / 4
XM8r n8r vg8 s8r vss sky130_fd_pr__nfet_01v8 w=90 l=0.2 nf=45 ad=13.34 as=13.34 pd=105.34 ps=105.34
* replica of Md, M8r's size
XMdr s8r vg8 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.2 nf=45 ad=13.34 as=13.34 pd=105.34 ps=105.34

* cascode bias, M8 at 0.14 to 0.28 V drain to source
* 6.5 uA, 26 fingers of the reference
XMbias vg8c ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=2 nf=26 ad=3.77 as=4.06 pd=33.54 ps=36.12
* 6.5 uA, gm/ID 22, L 0.2, 0.3 V across Rb
XMcb vg8c vg8c vg8c_base vss sky130_fd_pr__nfet_01v8 w=12 l=0.2 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XRb vg8c_base vss vss sky130_fd_pr__res_high_po_0p35 l=46.5

.ends dac
