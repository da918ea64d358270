* quivra first ota, two-stage miller
.subckt quivra_ota1 inp inn outp outn vcm ph1 ph1_b ph2 ph2_b ibias vdda vssa
* parallel units are one kit device with mult equal to m, which gives it the mismatch of their whole area
* and lets each whole-modulator run evaluate one device per group

* tail diode, which takes the one current that the bias block sinks
* narrow mode halves that current, so every level below follows it
xd1tail ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2

* load level, eight units from eight
* its mismatch moves cg1 from vb1_load and the second stage's current, which the copy on o1 follows,
* so it no longer reaches cg2 and fewer units pay for the copy's current
xp1load vb1_load ibias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
xd1load vb1_load vb1_load vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=8 m=8

* replica, four units of the second-stage nfet at 11.7 ua each in wide mode and 5 ua in narrow mode
xp1rep vb1_rep ibias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
xd1rep vb1_rep vb1_rep vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 mult=4 m=4

* replica current copied into the diode of the second-stage pfet loads
* the diode's gate sits a resistor drop below its drain, which puts the copy's drain and the diode's
* drain-source voltage near the second stage's own at vcm. the sink on the gate side is four first-stage
* load units, so it follows mode, and 18 diode units carry the copy plus the sink
* the copy's mismatch against the second stage sets cg2's offset from vb1_pload, so it has 16 units,
* with their gates on o1p and o1n so that the copy follows the second stage's own gate level
xn1plp d1pl o1p vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 mult=8 m=8
xn1pln d1pl o1n vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 mult=8 m=8
xd1pl d1pl vb1_pload vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=18 m=18
xr1pl d1pl vb1_pload vssa sky130_fd_pr__res_high_po_0p69 l=32 $ about 0.3 v drop near the second stage's drain voltage, shortened to centre cg2 with the copy on o1
xs1pl vb1_pload vb1_load vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=4 m=4

* tail line decoupling
xdec1t ibias vdda sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* tail and input pair
* every ratio below counts units of the diodes above at their lengths
xtail tail ibias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=60 m=60
xinp o1p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=1 ad=69.6 as=69.6 pd=480.6 ps=480.6 $ l = 1 um for flicker noise, gate capacitance sets beta near 0.57
xinn o1n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=1 ad=69.6 as=69.6 pd=480.6 ps=480.6

* first-stage loads, 30 units per side, all under common-mode feedback
xldcp o1p cg1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=30 m=30
xldcn o1n cg1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=30 m=30

* second stage, 55 replica units, and its pfet loads, 56 units of the load diode
* the extra load unit and a common-mode share above half centre cg2 on vb1_pload over the corners and modes.
* the fixed share stays off cg2, because with every unit under feedback the integrator's large steps
* came out about 0.1% short and the narrow mode lost 1 to 2.5 db of peak sndr
xcsp outp o1p vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 mult=55 m=55
xcsn outn o1n vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 mult=55 m=55
xpfp outp vb1_pload vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=26 m=26
xpfn outn vb1_pload vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=26 m=26
xpcp outp cg2 vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=30 m=30
xpcn outn cg2 vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=30 m=30

* miller compensation with nulling resistor
* the narrow resistor is at its kit minimum length of 0.5 um, so a lower value needs the wide one
xrzp o1p zp vssa sky130_fd_pr__res_high_po_1p41 l=1.8 $ about 690 ohm at tt, more flattens the loop gain near crossover at ss_cold in ph1, less costs margin at ff_hot in narrow mode
xrzn o1n zn vssa sky130_fd_pr__res_high_po_1p41 l=1.8
xccp1 zp outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ ten units a side, about 1.03 pf, hold the margins with the floorplan's wire loads
xccp2 zp outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccp3 zp outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccp4 zp outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccp5 zp outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccp6 zp outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccp7 zp outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccp8 zp outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccp9 zp outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccp10 zp outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccn1 zn outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccn2 zn outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccn3 zn outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccn4 zn outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccn5 zn outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccn6 zn outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccn7 zn outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccn8 zn outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccn9 zn outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccn10 zn outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* first-stage cmfb, level from the second-stage replica
* minimum transmission gates, since each refreshes a capacitor of a few tens of ff once a clock
xcs1p o1p cm1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcs1n o1n cm1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcr1p r1pa r1pb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcr1n r1na r1nb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xs1pa1n r1pa ph1 vb1_rep vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1pa1p r1pa ph1_b vb1_rep vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1pb1n r1pb ph1 vb1_load vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1pb1p r1pb ph1_b vb1_load vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1na1n r1na ph1 vb1_rep vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1na1p r1na ph1_b vb1_rep vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1nb1n r1nb ph1 vb1_load vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1nb1p r1nb ph1_b vb1_load vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
xcs2p outp cm2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcs2n outn cm2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcr2p r2pa r2pb sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcr2n r2na r2nb sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xs2pa1n r2pa ph1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2pa1p r2pa ph1_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2pb1n r2pb ph1 vb1_pload vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2pb1p r2pb ph1_b vb1_pload vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2na1n r2na ph1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2na1p r2na ph1_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2nb1n r2nb ph1 vb1_pload vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2nb1p r2nb ph1_b vb1_pload vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2pa2n r2pa ph2 outp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2pa2p r2pa ph2_b outp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2pb2n r2pb ph2 cm2 vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2pb2p r2pb ph2_b cm2 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2na2n r2na ph2 outn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2na2p r2na ph2_b outn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2nb2n r2nb ph2 cm2 vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2nb2p r2nb ph2_b cm2 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb2 cm2 cg2 vssa sky130_fd_pr__res_high_po_0p69 l=1.4

* wire load estimates from the floorplan, in the OTA floorplans document, taken with the longer load rows
* of the withdrawn 0.5/2 um loads, so o1 carries up to 7 ff more than the present plan
* the miller capacitors' bottom plates face zp and zn, where the nulling resistor puts their pole above 10 ghz
cwire_o1p o1p vssa 38f
cwire_o1n o1n vssa 38f
cwire_o1 o1p o1n 7f
cwire_outp outp vssa 41f
cwire_outn outn vssa 41f
cwire_zp zp vssa 20f
cwire_zn zn vssa 20f
cwire_cm1 cm1 vssa 9f
cwire_cm2 cm2 vssa 11f
cwire_tail tail vssa 21f
cwire_vb1_rep vb1_rep vssa 20f
cwire_vb1_load vb1_load vssa 20f
cwire_vb1_pload vb1_pload vssa 20f
.ends quivra_ota1
