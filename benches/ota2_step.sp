quivra ota2_step: second ota's closed-loop step in its integrator's ph1 or ph2 configuration

.param fclk = {25.6e6 + 19.2e6*mode}
.param tclk = {1/fclk}
.param gap = 0.4n
.param delay = 0.25n
.param edge = 100p
.param nclear = 12

* held phase and step timing
* the clocks run ncyc whole clocks as in ota2_loop, then hold the chosen phase from a quarter into it.
* ncyc is even, so the alternating decision is low in the held clock.
.param phase = 1
.param ncyc = 40
.param thold = {ncyc*tclk + tclk/4 + (phase - 1)*tclk/2}
.param tgate = {thold + 30.013n}
.param tstop = {tgate + 80n}

* step of 1 mv a side in series with each amplifier input, up for 40 ns and back
.param vgate = 1m

* supplies, references and bias
* both references sit at vcm, so every plate sees vcm in both phases and the integrator holds its state
vvdda vdda 0 {vdd}
vvota vdda_ota 0 {vdd}
vvssa vssa 0 0
vvddd vddd 0 {vdd}
vvssd vssd 0 0
vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 25
cvcm vcm 0 100p
vvrefp vrefp_s 0 {vcm}
rvrefp vrefp_s vrefp 25
cvrefp vrefp 0 100p
vvrefn vrefn_s 0 {vcm}
rvrefn vrefn_s vrefn 25
cvrefn vrefn 0 100p
iiref vdda iref 10u
vmode mode_s 0 {mode*vdd}
rmode mode_s mode 50
xbias iref mode vcmi vdda ib2 vdda vssa quivra_bias $ the first ota's current returns to vdda

* phases, ph1 first, 100 ps edges through 50 ohm, as in ota2_loop
vph1 ph1_c 0 pulse({vdd} 0 {tclk/2-gap-edge} {edge} {edge} {tclk/2+gap} {tclk})
vph1b ph1b_c 0 pulse(0 {vdd} {tclk/2-gap-edge} {edge} {edge} {tclk/2+gap} {tclk})
vph1d ph1d_c 0 pulse({vdd} 0 {tclk/2-gap-edge+delay} {edge} {edge} {tclk/2+gap-delay} {tclk})
vph1db ph1db_c 0 pulse(0 {vdd} {tclk/2-gap-edge+delay} {edge} {edge} {tclk/2+gap-delay} {tclk})
vph2 ph2_c 0 pulse(0 {vdd} {tclk/2} {edge} {edge} {tclk/2-gap-2*edge} {tclk})
vph2b ph2b_c 0 pulse({vdd} 0 {tclk/2} {edge} {edge} {tclk/2-gap-2*edge} {tclk})
vph2d ph2d_c 0 pulse(0 {vdd} {tclk/2} {edge} {edge} {tclk/2-gap-2*edge+delay} {tclk})
vph2db ph2db_c 0 pulse({vdd} 0 {tclk/2} {edge} {edge} {tclk/2-gap-2*edge+delay} {tclk})
* the transfer phase stays low while clear is asserted
vph2t ph2t_c 0 pulse(0 {vdd} {nclear*tclk+tclk/2} {edge} {edge} {tclk/2-gap-2*edge} {tclk})

* decision alternating every clock, changing early in ph1 as the latch does
vd d_c 0 pulse({vdd} 0 {1n} {edge} {edge} {tclk-edge} {2*tclk})
vdb db_c 0 pulse(0 {vdd} {1n} {edge} {edge} {tclk-edge} {2*tclk})

* each line keeps its level from thold on. thold falls inside a phase, where every line is
* already at that level, so the switch-over is continuous
bph1 ph1_s 0 v = time < {thold} ? v(ph1_c) : {(2 - phase)*vdd}
bph1b ph1b_s 0 v = time < {thold} ? v(ph1b_c) : {(phase - 1)*vdd}
bph1d ph1d_s 0 v = time < {thold} ? v(ph1d_c) : {(2 - phase)*vdd}
bph1db ph1db_s 0 v = time < {thold} ? v(ph1db_c) : {(phase - 1)*vdd}
bph2 ph2_s 0 v = time < {thold} ? v(ph2_c) : {(phase - 1)*vdd}
bph2b ph2b_s 0 v = time < {thold} ? v(ph2b_c) : {(2 - phase)*vdd}
bph2d ph2d_s 0 v = time < {thold} ? v(ph2d_c) : {(phase - 1)*vdd}
bph2db ph2db_s 0 v = time < {thold} ? v(ph2db_c) : {(2 - phase)*vdd}
bph2t ph2t_s 0 v = time < {thold} ? v(ph2t_c) : {(phase - 1)*vdd}
bd d_s 0 v = time < {thold} ? v(d_c) : 0
bdb db_s 0 v = time < {thold} ? v(db_c) : {vdd}
rph1 ph1_s ph1 50
rph1b ph1b_s ph1_b 50
rph1d ph1d_s ph1d 50
rph1db ph1db_s ph1d_b 50
rph2 ph2_s ph2 50
rph2b ph2b_s ph2_b 50
rph2d ph2d_s ph2d 50
rph2db ph2db_s ph2d_b 50
rph2t ph2t_s ph2t 50
rd d_s d 50
rdb db_s d_b 50

* clear for the first clocks, released inside ph1 and off the step grid
vclr clr_s 0 pulse({vdd} 0 {nclear*tclk+tclk/4+0.013n} {edge} {edge} 1 2)
rclr clr_s clr 50
vclrb clrb_s 0 pulse(0 {vdd} {nclear*tclk+tclk/4+0.013n} {edge} {edge} 1 2)
rclrb clrb_s clr_b 50

* resonator phases, idle in narrow mode, derived from the main phases as in ota2_loop
bgph1 gph1_s 0 v = {mode} * v(ph1_s)
rgph1 gph1_s gph1 50
bgph1b gph1b_s 0 v = {vdd} - {mode} * ({vdd} - v(ph1b_s))
rgph1b gph1b_s gph1_b 50
bgph2 gph2_s 0 v = {mode} * v(ph2_s)
rgph2 gph2_s gph2 50
bgph2b gph2b_s 0 v = {vdd} - {mode} * ({vdd} - v(ph2b_s))
rgph2b gph2b_s gph2_b 50
vgdis gdis_s 0 {vdd-mode*vdd}
rgdis gdis_s gdis 50

* span of the run, read back by the control block
vtstop tstop_n 0 {tstop}
rtstop tstop_n 0 1meg
vthold thold_n 0 {thold}
rthold thold_n 0 1meg

* step sources with 50 ps edges, at 0 v through the clocked start
* they sit where ota2_loop injects its ac voltage, so the step closes exactly the loop of the ac figure.
* they have no series resistance, because with the input pair's gate capacitance a resistor there
* would put a pole of its own in the loop. a step into the summing node through a capacitor would
* be ruled by the kick that ci2 passes straight to the output, as it was in the first ota's bench
vgatep gatep sump pulse(0 {vgate} {tgate} 50p 50p {40n-50p} 1)
vgaten gaten sumn pulse(0 {-vgate} {tgate} 50p 50p {40n-50p} 1)

* latch held low, so the comparator stays in reset and loads v2 with its input gates
* a latch clocked with ph1 slowed the transient to about a second per simulated nanosecond
vlatch latch_s 0 0
rlatch latch_s latch 50

* first integrator's output stood in by vcm through 100 ohm per side
rv1p vcm v1p 100
rv1n vcm v1n 100

* from here to the clear switches as in the second integrator, with the amplifier's inputs behind the gate step
xinpn v1p ph1d platep vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinpp v1p ph1d_b platep vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinnn v1n ph1d platen vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinnp v1n ph1d_b platen vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

xcsp platep topp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsn platen topn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

xtopp topp ph1 vcmi vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopn topn ph1 vcmi vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xdac platep platen d d_b ph2d ph2d_b vrefp vrefn vdda vssa vddd vssd quivra_refswitch

xtransp sumn ph2t topp vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtransn sump ph2t topn vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

xcip1 sumn v2p sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcip2 sumn v2p sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin1 sump v2n sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcin2 sump v2n sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

xdut gatep gaten v2p v2n vcm ph1 ph1_b ph2 ph2_b ib2 vdda_ota vssa quivra_ota2

xclrsump sump clr vcmi vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclrsumn sumn clr vcmi vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclroutn v2p clr v2n vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclroutp v2p clr_b v2n vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

cwire_platep platep vssa 10f
cwire_platen platen vssa 10f
cwire_topp topp vssa 8f
cwire_topn topn vssa 8f
cwire_sump sump vssa 8f
cwire_sumn sumn vssa 8f
cwire_v2p v2p vssa 20f
cwire_v2n v2n vssa 20f

* comparator
xcomp v2p v2n latch cdout cd_b vddd vssd quivra_comparator
ccdout cdout 0 40f
ccd_b cd_b 0 40f

* resonator sampling side as in the first integrator, its return side at the first summing node stood in by vcmi
xcgp gsp grp sky130_fd_pr__cap_mim_m3_1 w=4.36 l=4.36
xcgn gsn grn sky130_fd_pr__cap_mim_m3_1 w=4.36 l=4.36
xgsamppn v2p gph1 gsp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgsamppp v2p gph1_b gsp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgsampnn v2n gph1 gsn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgsampnp v2n gph1_b gsn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgtopp grp gph1 vcmi vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgtopn grn gph1 vcmi vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgrefpn gsp gph2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgrefpp gsp gph2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgrefnn gsn gph2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgrefnp gsn gph2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgretp grp gph2 vcmi vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgretn grn gph2 vcmi vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdissp gsp gdis vcmi vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdisrp grp gdis vcmi vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdissn gsn gdis vcmi vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdisrn grn gdis vcmi vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_gsp gsp vssa 2f
cwire_gsn gsn vssa 2f
cwire_grp grp vssa 2f
cwire_grn grn vssa 2f

* start the first stage near the replica level, the outputs at vcm and the cmfb nodes near their levels
.ic v(xdut.o1p)=0.68 v(xdut.o1n)=0.68 v(v2p)={vcm} v(v2n)={vcm} v(xdut.cm1)=0.74 v(xdut.cm2)=0.58

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let tstop = @vtstop[dc]
let tstart = @vthold[dc] - 2n
save v(v2p) v(v2n) v(gatep) v(gaten) v(sump) v(sumn) v(ph1) v(ph2)
* 47 ps keeps the clock edges off a whole number of maximum steps, where the run can stall
tran 47p $&tstop $&tstart
let vout = v(v2p) - v(v2n)
let vcmout = (v(v2p) + v(v2n))/2
let vin = v(gatep) - v(gaten)
let vgate = v(gatep) - v(sump) - v(gaten) + v(sumn)
let ph1 = v(ph1)
let ph2 = v(ph2)
wrdata step.txt vout vcmout vin vgate ph1 ph2
.endc
.end
