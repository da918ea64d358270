* quivra bias
.subckt quivra_bias iref mode vcmi vb1_tail vb1_load vb1_rep vb1_pload vb2_tail vb2_load vb2_rep vb2_pload vdda vssa

* reference diode
xref iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 10 ua at gm/id 12

* first ota tail reference, two 4 ua halves
* the second half is switched in its drain by mode, so narrow mode halves every first-ota current
xt1a vb1_tail iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.35 l=1 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xt1b t1sw iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.35 l=1 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xmode1 vb1_tail mode t1sw vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1tail vb1_tail vb1_tail vdda vdda sky130_fd_pr__pfet_01v8 w=3.6 l=1 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78

* first ota load, replica and pfet load levels
xp1load vb1_load vb1_tail vdda vdda sky130_fd_pr__pfet_01v8 w=3.6 l=1 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xd1load vb1_load vb1_load vssa vssa sky130_fd_pr__nfet_01v8 w=2.35 l=1 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28 $ density of the first-stage loads
xp1rep vb1_rep vb1_tail vdda vdda sky130_fd_pr__pfet_01v8 w=4.4 l=1 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
xd1rep vb1_rep vb1_rep vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 $ replica of the second-stage nfet at 10 ua
xn1pl vb1_pload vb1_rep vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 $ copies the replica current into the pfet load diode
xd1pl vb1_pload vb1_pload vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ density of the fixed second-stage pfet loads

* second ota, always at full current
xt2 vb2_tail iref vssa vssa sky130_fd_pr__nfet_01v8 w=2.7 l=1 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xd2tail vb2_tail vb2_tail vdda vdda sky130_fd_pr__pfet_01v8 w=3.6 l=1 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xp2load vb2_load vb2_tail vdda vdda sky130_fd_pr__pfet_01v8 w=3.6 l=1 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xd2load vb2_load vb2_load vssa vssa sky130_fd_pr__nfet_01v8 w=2.35 l=1 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
xp2rep vb2_rep vb2_tail vdda vdda sky130_fd_pr__pfet_01v8 w=4.4 l=1 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
xd2rep vb2_rep vb2_rep vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xn2pl vb2_pload vb2_rep vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xd2pl vb2_pload vb2_pload vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vcmi
* a wide lvt diode in weak inversion puts vcmi near 0.4 v, and its gate adds to the decoupling
xpcmi vcmi vb2_tail vdda vdda sky130_fd_pr__pfet_01v8 w=3.6 l=1 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xdcmi vcmi vcmi vssa vssa sky130_fd_pr__nfet_01v8_lvt w=120 l=1 nf=1 ad=34.8 as=34.8 pd=240.6 ps=240.6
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
