* quivra second ota, two-stage miller
.subckt quivra_ota2 inp inn outp outn vcm ph1 ph1_b ph2 ph2_b ibias vdda vssa
* parallel units are one kit device with mult equal to m, which gives it the mismatch of their whole area
* and lets each whole-modulator run evaluate one device per group

* tail diode, which takes the one current that the bias block sinks
xd2tail ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2

* load level, four units from four
xp2load vb2_load ibias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
xd2load vb2_load vb2_load vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=4 m=4

* replica, four units of the second-stage nfet at 10 ua each in wide mode
xp2rep vb2_rep ibias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
xd2rep vb2_rep vb2_rep vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 mult=4 m=4

* replica current copied into the pfet-load diode on a level shift, as in the first ota
* eight copy units, because their mismatch against the second stage sets cg2's offset from vb2_pload
* the copy's gates sit on o1p and o1n, four units a side, so the copy follows the second stage's own
* gate level and the load level's mismatch no longer reaches cg2
xn2plp d2pl o1p vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 mult=4 m=4
xn2pln d2pl o1n vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 mult=4 m=4
xd2pl d2pl vb2_pload vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=10 m=10
xr2pl d2pl vb2_pload vssa sky130_fd_pr__res_high_po_0p69 l=58 $ drop centres cg2 on vb2_pload over the corners with the copy on o1
xs2pl vb2_pload vb2_load vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=4 m=4

* tail line decoupling
xdec2t ibias vdda sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* tail and input pair
* every ratio below counts units of the diodes above at their lengths
xtail tail ibias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=14 m=14
xinp o1p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate capacitance sets beta near 0.57 with cs2 and ci2
xinn o1n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* first-stage loads, 7 units per side, all under common-mode feedback
xldcp o1p cg1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=7 m=7
xldcn o1n cg1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=7 m=7

* second stage, 13 replica units, and its pfet loads, 13 units of the load diode
* every load unit is under common-mode feedback, which keeps cg2 within 10 mv of vb2_pload over the corners
xcsp outp o1p vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 mult=13 m=13
xcsn outn o1n vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 mult=13 m=13
xpcp outp cg2 vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=13 m=13
xpcn outn cg2 vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=13 m=13

* miller compensation with nulling resistor
xrzp o1p zp vssa sky130_fd_pr__res_high_po_0p69 l=5 $ zero placed for ff_hot in ph1, since the copy's gates load o1
xrzn o1n zn vssa sky130_fd_pr__res_high_po_0p69 l=5
xccp zp outp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ about 0.19 pf, keeps 122 mhz of ph2 crossover at ss_hot
xccn zn outn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

* first-stage cmfb, level from the second-stage replica
* minimum transmission gates, since each refreshes a capacitor of a few tens of ff once a clock
xcs1p o1p cm1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcs1n o1n cm1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr1p r1pa r1pb sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xcr1n r1na r1nb sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xs1pa1n r1pa ph1 vb2_rep vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1pa1p r1pa ph1_b vb2_rep vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1pb1n r1pb ph1 vb2_load vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1pb1p r1pb ph1_b vb2_load vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1na1n r1na ph1 vb2_rep vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1na1p r1na ph1_b vb2_rep vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1nb1n r1nb ph1 vb2_load vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1nb1p r1nb ph1_b vb2_load vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1pa2n r1pa ph2 o1p vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1pa2p r1pa ph2_b o1p vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1pb2n r1pb ph2 cm1 vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1pb2p r1pb ph2_b cm1 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1na2n r1na ph2 o1n vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1na2p r1na ph2_b o1n vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1nb2n r1nb ph2 cm1 vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1nb2p r1nb ph2_b cm1 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the gate resistor keeps refresh kicks off the load gates and is where the loop bench injects
xrb1 cm1 cg1 vssa sky130_fd_pr__res_high_po_0p69 l=1.4

* second-stage cmfb around vcm, switches as in the first stage
xcs2p outp cm2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs2n outn cm2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr2p r2pa r2pb sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcr2n r2na r2nb sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs2pa1n r2pa ph1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2pa1p r2pa ph1_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2pb1n r2pb ph1 vb2_pload vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2pb1p r2pb ph1_b vb2_pload vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2na1n r2na ph1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2na1p r2na ph1_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2nb1n r2nb ph1 vb2_pload vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2nb1p r2nb ph1_b vb2_pload vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2pa2n r2pa ph2 outp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2pa2p r2pa ph2_b outp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2pb2n r2pb ph2 cm2 vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2pb2p r2pb ph2_b cm2 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2na2n r2na ph2 outn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2na2p r2na ph2_b outn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2nb2n r2nb ph2 cm2 vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2nb2p r2nb ph2_b cm2 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb2 cm2 cg2 vssa sky130_fd_pr__res_high_po_0p69 l=1.4

* wire load estimates from the floorplan, in the OTA floorplans document
* the miller capacitors' bottom plates face zp and zn, where the nulling resistor puts their pole above 10 ghz
cwire_o1p o1p vssa 17f
cwire_o1n o1n vssa 17f
cwire_o1 o1p o1n 1f
cwire_outp outp vssa 23f
cwire_outn outn vssa 23f
cwire_zp zp vssa 4f
cwire_zn zn vssa 4f
cwire_cm1 cm1 vssa 6f
cwire_cm2 cm2 vssa 7f
cwire_tail tail vssa 8f
cwire_vb2_rep vb2_rep vssa 20f
cwire_vb2_load vb2_load vssa 20f
cwire_vb2_pload vb2_pload vssa 20f
.ends quivra_ota2
