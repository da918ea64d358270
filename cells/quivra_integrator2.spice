* quivra second integrator
.subckt quivra_integrator2 v1p v1n v2p v2n d d_b vcm vcmi vrefp vrefn
+ ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph2t ph2t_b clr clr_b ibias vdda vssa vddd vssd

* input switches from v1, lvt transmission gates over 0.5 to 1.3 V
* sized so that 0.5 pf settles in a few hundred ps at ss_cold
xinpn v1p ph1d platep vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinpp v1p ph1d_b platep vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinnn v1n ph1d platen vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinnp v1n ph1d_b platen vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sampling capacitors, cs2 = 0.5 pf per side
xcsp platep topp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsn platen topn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* top plates to vcmi on ph1
xtopp topp ph1 vcmi vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopn topn ph1 vcmi vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dac, the same cell as the first integrator's
xdac platep platen d d_b ph2d ph2d_b vrefp vrefn vdda vssa vddd vssd quivra_refswitch

* transfer switches at vcmi
xtransp sumn ph2t topp vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtransn sump ph2t topn vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* integrating capacitors, ci2 = 1 pf per side
xcip1 sumn v2p sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip2 sumn v2p sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin1 sump v2n sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin2 sump v2n sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* amplifier
xota sump sumn v2p v2n vcm ph1 ph1_b ph2 ph2_b ibias vdda vssa quivra_ota2

* clear
xclrsump sump clr vcmi vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclrsumn sumn clr vcmi vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclroutn v2p clr v2n vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclroutp v2p clr_b v2n vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire load estimates
cwire_platep platep vssa 10f
cwire_platen platen vssa 10f
cwire_topp topp vssa 8f
cwire_topn topn vssa 8f
cwire_sump sump vssa 8f
cwire_sumn sumn vssa 8f
cwire_v2p v2p vssa 20f
cwire_v2n v2n vssa 20f
.ends quivra_integrator2
