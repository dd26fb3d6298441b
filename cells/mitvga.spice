* mitvga top level

* fb is M1's gate, brought out so the stability bench can break the input loop there
.subckt mitvga_open rfin out tout code0 code1 code2 code3 code4 test_en iref o1 fb vdd vss vddt vsst
xbias iref ib_m2 ib_rep ib_isb ib_out ib_dac vdd vss bias
xcore rfin o1 fb b1 ib_m2 ib_rep ib_isb vdd vss core
xgv b1 o2 vg8 vg8c vdd vss gv_stage
xdac code0 code1 code2 code3 code4 ib_dac vg8 vg8c vdd vss dac
xout o2 out tout test_en ib_out vdd vss vddt vsst out_buf

* estimated bond pad and ESD clamp at rfin
cpad_rfin rfin vss 0.5p

* estimated wiring between blocks, none inside the drawn core
cw_rfin rfin vss 60f
cw_fb fb vss 10f
cw_b1 b1 vss 40f
cw_o2 o2 vss 30f
cw_out out vss 40f
cw_tout tout vss 80f
cw_vg8 vg8 vss 20f
cw_vg8c vg8c vss 20f
cw_ib_m2 ib_m2 vss 20f
cw_ib_rep ib_rep vss 20f
cw_ib_isb ib_isb vss 20f
cw_ib_out ib_out vss 30f
cw_ib_dac ib_dac vss 20f

* Estimated p-well to deep n-well junctions of the two output followers (8 x 9 and 50 x 18 um
* wells at 1.2 V reverse bias, tt). They stand in for the kit's pw2dn diode, whose series
* resistance of a few pohm makes ngspice inject tens of uA into the node. M5's own junction
* comes with the extracted core.
cj_out out vdd 29f
cj_tout tout vddt 300f
.ends mitvga_open

.subckt mitvga rfin out tout code0 code1 code2 code3 code4 test_en iref vdd vss vddt vsst
xlna rfin out tout code0 code1 code2 code3 code4 test_en iref o1 o1 vdd vss vddt vsst mitvga_open
.ends mitvga
