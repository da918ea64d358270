* quivra bias
.subckt quivra_bias iref mode vcmi vb1_tail vb1_load vb1_rep vb1_pload vb2_tail vb2_load vb2_rep vb2_pload vdda vssa

* reference diode, two 5 ua units
xref1 iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xref2 iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* first ota tail reference, one unit always on and one switched in its drain by mode
* narrow mode therefore halves every first-ota current, the replica's included
xt1a1 vb1_tail iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xt1b1 t1sw iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmode1 vb1_tail mode t1sw vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1tail1 vb1_tail vb1_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1tail2 vb1_tail vb1_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first ota load level, four units from four, each a unit of the first ota's loads
xp1load1 vb1_load vb1_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1load2 vb1_load vb1_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1load3 vb1_load vb1_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1load4 vb1_load vb1_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1load1 vb1_load vb1_load vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd1load2 vb1_load vb1_load vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd1load3 vb1_load vb1_load vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd1load4 vb1_load vb1_load vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* first ota replica, four units of the second-stage nfet at 10 ua each in wide mode
xp1rep1 vb1_rep vb1_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1rep2 vb1_rep vb1_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1rep3 vb1_rep vb1_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1rep4 vb1_rep vb1_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1rep5 vb1_rep vb1_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1rep6 vb1_rep vb1_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1rep7 vb1_rep vb1_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1rep8 vb1_rep vb1_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1rep1 vb1_rep vb1_rep vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xd1rep2 vb1_rep vb1_rep vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xd1rep3 vb1_rep vb1_rep vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xd1rep4 vb1_rep vb1_rep vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48

* replica current copied into the diode of the second-stage pfet loads
* the diode's gate sits a resistor drop below its drain, which puts the copy's drain and the diode's
* drain-source voltage near the second stage's own at vcm. the sink on the gate side is two first-stage
* load units, so it follows mode, and five diode units carry the copy plus the sink
xn1pl1 d1pl vb1_rep vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xn1pl2 d1pl vb1_rep vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xn1pl3 d1pl vb1_rep vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xn1pl4 d1pl vb1_rep vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xd1pl1 d1pl vb1_pload vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd1pl2 d1pl vb1_pload vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd1pl3 d1pl vb1_pload vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd1pl4 d1pl vb1_pload vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd1pl5 d1pl vb1_pload vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1pl d1pl vb1_pload vssa sky130_fd_pr__res_high_po_0p69 l=88 $ about 0.42 v drop, puts the copy and diode at the second stage's drain voltage
xs1pl1 vb1_pload vb1_load vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1pl2 vb1_pload vb1_load vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* second ota, always at full current
* its level shift is longer, which centres the second ota's cg2 on vb2_pload over the corners
xt21 vb2_tail iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xt22 vb2_tail iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd2tail1 vb2_tail vb2_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2tail2 vb2_tail vb2_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2load1 vb2_load vb2_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2load2 vb2_load vb2_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2load3 vb2_load vb2_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2load4 vb2_load vb2_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2load1 vb2_load vb2_load vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd2load2 vb2_load vb2_load vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd2load3 vb2_load vb2_load vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd2load4 vb2_load vb2_load vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2rep1 vb2_rep vb2_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2rep2 vb2_rep vb2_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2rep3 vb2_rep vb2_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2rep4 vb2_rep vb2_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2rep5 vb2_rep vb2_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2rep6 vb2_rep vb2_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2rep7 vb2_rep vb2_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2rep8 vb2_rep vb2_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2rep1 vb2_rep vb2_rep vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xd2rep2 vb2_rep vb2_rep vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xd2rep3 vb2_rep vb2_rep vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xd2rep4 vb2_rep vb2_rep vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xn2pl1 d2pl vb2_rep vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xn2pl2 d2pl vb2_rep vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xn2pl3 d2pl vb2_rep vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xn2pl4 d2pl vb2_rep vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xd2pl1 d2pl vb2_pload vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd2pl2 d2pl vb2_pload vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd2pl3 d2pl vb2_pload vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd2pl4 d2pl vb2_pload vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd2pl5 d2pl vb2_pload vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr2pl d2pl vb2_pload vssa sky130_fd_pr__res_high_po_0p69 l=145 $ longer drop centres the second ota's cg2 on vb2_pload over the corners
xs2pl1 vb2_pload vb2_load vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs2pl2 vb2_pload vb2_load vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* vcmi
* vcmi is the replica level plus the resistor's drop less an input pair's source-gate voltage, so each
* pair keeps about that drop of drain-source voltage at every corner. the pfet diode and the input pairs
* have their bodies on their sources and run near the same current density
xpcmi1 cmia vb2_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcmi2 cmia vb2_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcmi3 cmia vb2_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcmi4 cmia vb2_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcmi5 cmia vb2_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcmi6 cmia vb2_tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcmi cmia cmirep vssa sky130_fd_pr__res_high_po_0p69 l=70 $ sets the input pairs' drain-source headroom, 0.29 to 0.38 v over the corners
xncmi1 cmirep cmirep vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xpcmid vcmi vcmi cmia cmia sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ runs at the input pairs' current density, so its source-gate voltage tracks theirs
xscmi1 vcmi iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xscmi2 vcmi iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xscmi3 vcmi iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xscmi4 vcmi iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdecma cmia vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ decouples the vcmi diode's source from the switch charge that vcmi takes each clock
xdecmi vcmi vssa sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecmj vcmi vssa sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* decoupling of the ota levels
xdec1t vb1_tail vdda sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xdec2t vb2_tail vdda sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* wire load estimates
cwire_vcmi vcmi vssa 50f
cwire_vb1_rep vb1_rep vssa 20f
cwire_vb1_load vb1_load vssa 20f
cwire_vb1_pload vb1_pload vssa 20f
cwire_vb2_rep vb2_rep vssa 20f
cwire_vb2_load vb2_load vssa 20f
cwire_vb2_pload vb2_pload vssa 20f
.ends quivra_bias
