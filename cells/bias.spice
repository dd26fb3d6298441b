* mitvga bias: iref mirrored into every block current

.subckt bias iref ib_m2 ib_rep ib_isb ib_out ib_dac vdd vss

* Every main device sits at a VDS set by the resistor in its own branch and is held
* there by a cascode of the same width, so the ratios hold at any load voltage.
* The pfets are wide enough to sit near weak inversion (Vdsat 0.10 to 0.13 V at ss,
* 85 C), so a sourced output keeps its ratio within 1 % up to vdd - 0.3 V.

* iref diode
* 16 kohm, 0.15 V across the main devices
XRN iref n_gate vss sky130_fd_pr__res_high_po_0p35 l=16
* cascode of XN0, same size
XN0C n_gate iref n_tail vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
* 10 uA, gm/ID 10, L 4
XN0 n_tail n_gate vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* pfet reference
* 1:1 of XN0
XN1 copy_tail n_gate vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XN1C p_cascode iref copy_tail vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
* 10 kohm, 0.12 to 0.19 V across the pfet main devices
XRP p_gate p_cascode vss sky130_fd_pr__res_high_po_0p35 l=10
* cascode of XP0, L 0.5 for a Vdsat under 0.1 V
XP0C p_gate p_cascode p_tail vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* 10 uA, gm/ID 14, L 1
XP0 p_tail p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* Sourced outputs
* 1:1 of XP0, 10 uA
XPM2 m2_tail p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XPM2C ib_m2 p_cascode m2_tail vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* 5:1 of XP0, 50 uA
XPREP rep_tail p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18
XPREPC ib_rep p_cascode rep_tail vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18
* 1:1 of XP0, 10 uA
XPISB isb_tail p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XPISBC ib_isb p_cascode isb_tail vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* 5:1 of XP0, 50 uA
XPOUT out_tail p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18
XPOUTC ib_out p_cascode out_tail vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18

* Sunk output for the dac
* 1:1 of XN0, 10 uA
XNDAC dac_tail n_gate vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XNDACC ib_dac iref dac_tail vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

.ends bias
