* quivra bias
.subckt quivra_bias iref mode vcmi ib1 ib2 vdda vssa
* parallel units are one kit device with mult equal to m, as in the otas
* each unit carries a sixth of iref

* reference diode, six units
xref iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=6 m=6

* first ota current, three units always on and four switched in their drains by mode
* wide mode runs 11.7 ua for the integrating phase's settling at ss_hot, narrow mode keeps 5 ua.
* a larger wide share lifts the ph1 loop gain into its flat region at ss_cold and costs the margin there
xt1a1 ib1 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=3 m=3
xt1b1 t1sw iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=4 m=4
xmode1 ib1 mode t1sw vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second ota current, always full
xt2 ib2 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=6 m=6

* vcmi
* vcmi is the replica level plus the resistor's drop less an input pair's source-gate voltage, so each
* pair keeps about that drop of drain-source voltage at every corner. the pfet diode and the input pairs
* have their bodies on their sources and run near the same current density
* the mirror's gate line has a diode of its own, with the units and current of an ota's tail diode
xtcmi cmigate iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=6 m=6
xdcmi cmigate cmigate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
xpcmi cmia cmigate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6
xrcmi cmia cmirep vssa sky130_fd_pr__res_high_po_0p69 l=70 $ sets the input pairs' drain-source headroom, 0.29 to 0.38 v over the corners
xncmi1 cmirep cmirep vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xpcmid vcmi vcmi cmia cmia sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ runs at the input pairs' current density, so its source-gate voltage tracks theirs
xscmi vcmi iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=12 m=12
xdecma cmia vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ decouples the vcmi diode's source from the switch charge that vcmi takes each clock
xdecmi vcmi vssa sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecmj vcmi vssa sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecmg cmigate vdda sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ as on each ota's tail line

* wire load estimates
cwire_vcmi vcmi vssa 50f
.ends quivra_bias
