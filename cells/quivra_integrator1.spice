* quivra first integrator with resonator return
.subckt quivra_integrator1 inp inn v1p v1n v2p v2n d d_b vcm vcmi vrefp vrefn
+ ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph2t ph2t_b clr clr_b
+ gph1 gph1_b gph2 gph2_b gdis gdis_b ibias vdda vssa vddd vssd

* sampler and dac
xsampler inp inn platep platen topp topn vcmi ph1 ph1_b ph1d ph1d_b vdda vssa quivra_sampler
xdac platep platen d d_b ph2d ph2d_b vrefp vrefn vdda vssa vddd vssd quivra_refswitch

* transfer switches at vcmi
* 20 um keeps ron near 60 ohm at ss_cold, inside the 250 ohm settling budget with the dac
xtransp sumn ph2t topp vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtransn sump ph2t topn vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* integrating capacitors, 4 x 1.5 pf units per side
xcip1 sumn v1p sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcip2 sumn v1p sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcip3 sumn v1p sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcip4 sumn v1p sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcin1 sump v1n sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcin2 sump v1n sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcin3 sump v1n sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcin4 sump v1n sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* amplifier
xota sump sumn v1p v1n vcm ph1 ph1_b ph2 ph2_b ibias vdda vssa quivra_ota1

* clear
* clear ties both summing nodes to vcmi and leaves the transfer switches open, so the ota keeps its feedback
* and its inputs have a defined common mode while the outputs are shorted
xclrsump sump clr vcmi vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclrsumn sumn clr vcmi vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclroutn v1p clr v1n vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclroutp v1p clr_b v1n vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* resonator, cg = 38 ff per side
* the return crosses sides, so v2 enters with inverted sign
xcgp gsp grp sky130_fd_pr__cap_mim_m3_1 w=4.36 l=4.36
xcgn gsn grn sky130_fd_pr__cap_mim_m3_1 w=4.36 l=4.36

* sample v2 on ph1, small devices since cg is 38 ff
xgsamppn v2p gph1 gsp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgsamppp v2p gph1_b gsp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgsampnn v2n gph1 gsn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgsampnp v2n gph1_b gsn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgtopp grp gph1 vcmi vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgtopn grn gph1 vcmi vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* return on ph2
xgrefpn gsp gph2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgrefpp gsp gph2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgrefnn gsn gph2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgrefnp gsn gph2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgretp grp gph2 sump vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgretn grn gph2 sumn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* held discharged in narrow mode and in clear
xgdissp gsp gdis vcmi vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdisrp grp gdis vcmi vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdissn gsn gdis vcmi vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdisrn grn gdis vcmi vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimates
cwire_topp topp vssa 20f
cwire_topn topn vssa 20f
cwire_sump sump vssa 15f
cwire_sumn sumn vssa 15f
cwire_v1p v1p vssa 30f
cwire_v1n v1n vssa 30f
cwire_gsp gsp vssa 2f
cwire_gsn gsn vssa 2f
cwire_grp grp vssa 2f
cwire_grn grn vssa 2f
.ends quivra_integrator1
