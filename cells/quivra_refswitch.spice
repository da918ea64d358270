* quivra reference switches
.subckt quivra_refswitch platep platen d d_b ph2d ph2d_b vrefp vrefn vdda vssa vddd vssd

* gate logic from vddd
* each gate is an inverter after a transmission-gate mux that passes the phase while its decision is set.
* nand and nor gates are avoided because their stack nodes float and are kicked above vddd.
* the mux devices are near minimum, since they drive only the inverter gate.
xmux_lop_n lop_in d_b ph2d_b vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmux_lop_p lop_in d ph2d_b vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ offsets the kick of d_b through the pull-up
xmux_lop_up lop_in d_b vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap_lop_in lop_in vssd sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 ff, keeps the kick of d and d_b near 10 mv
xinv_lop_n lop lop_in vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives about 70 ff
xinv_lop_p lop lop_in vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* platen to vrefn, sized as the platep gate
xmux_lon_n lon_in d ph2d_b vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmux_lon_p lon_in d_b ph2d_b vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmux_lon_up lon_in d vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap_lon_in lon_in vssd sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ as lop_in
xinv_lon_n lon lon_in vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_lon_p lon lon_in vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* platep to vrefp, wider mux since its inverter drives the 72 um pfet
xmux_hip_n hip_in d ph2d vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmux_hip_p hip_in d_b ph2d vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux_hip_dn hip_in d_b vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_hip_n hip_n hip_in vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives about 250 ff
xinv_hip_p hip_n hip_in vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* platen to vrefp, sized as the platep gate
xmux_hin_n hin_in d_b ph2d vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmux_hin_p hin_in d ph2d vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux_hin_dn hin_in d vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_hin_n hin_n hin_in vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv_hin_p hin_n hin_in vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* switches, each at most 150 ohm at ss_cold
* platep to vrefp on d, to vrefn on d_b, and platen the other way round
xhip platep hip_n vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 nf=1 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ 117 ohm at 1.15 v at ss_cold
xlop platep lop vrefn vssa sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 95 ohm at 0.65 v at ss_cold
xhin platen hin_n vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 nf=1 ad=20.88 as=20.88 pd=144.58 ps=144.58
xlon platen lon vrefn vssa sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* wire load estimates
cwire_hip_n hip_n vssd 10f
cwire_hin_n hin_n vssd 10f
cwire_lop lop vssd 10f
cwire_lon lon vssd 10f
.ends quivra_refswitch
