quivra int1_settle: first integrator's largest step in wide mode

.include cells/quivra_integrator1.spice
.include cells/quivra_integrator2.spice

.param fclk = 44.8meg
.param tclk = {1 / fclk}
.param tstart = 10n
.param kstep = 30
.param tstop = {tstart + (kstep + 2) * tclk}
.param vin = 0.5

* supplies and references
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvssa vssa 0 0
vvssd vssd 0 0
vvrefp vrefp_s 0 {vrefp}
rvrefp vrefp_s vrefp 25
cvrefp vrefp 0 100p
vvrefn vrefn_s 0 {vrefn}
rvrefn vrefn_s vrefn 25
cvrefn vrefn 0 100p
vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 25
cvcm vcm 0 100p
iiref vdda iref 10u
riref iref 0 100meg

* full-scale input, 100 ohm per side
vvinp vinp_s 0 {vcm + vin / 2}
rvinp vinp_s vinp 100
vvinn vinn_s 0 {vcm - vin / 2}
rvinn vinn_s vinn 100

* clock, clear for ten clocks, wide mode
vclk clk_s 0 pulse(0 {vdd} {tstart} 100p 100p {tclk / 2 - 100p} {tclk})
rclk clk_s clk 50
* released off the clock edges, which can stop the run
vrst rst_s 0 pwl(0 0 {tstart + 10 * tclk + 0.37n} 0 {tstart + 10 * tclk + 0.47n} {vdd})
rrst rst_s clear_n 50
vmode mode_s 0 {vdd}
rmode mode_s mode 50

* decision from the bench, 1 except in cycle kstep, which makes the full 0.5 v step on v1
vd d_s 0 pwl(0 {vdd} {tstart + kstep * tclk + 1n} {vdd} {tstart + kstep * tclk + 1.1n} 0
+ {tstart + (kstep + 1) * tclk + 1n} 0 {tstart + (kstep + 1) * tclk + 1.1n} {vdd})
rd d_s d 50
vdb db_s 0 pwl(0 0 {tstart + kstep * tclk + 1n} 0 {tstart + kstep * tclk + 1.1n} {vdd}
+ {tstart + (kstep + 1) * tclk + 1n} {vdd} {tstart + (kstep + 1) * tclk + 1.1n} 0)
rdb db_s d_b 50

xclock clk clear_n mode ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph2t ph2t_b clr clr_b
+ gph1 gph1_b gph2 gph2_b gdis gdis_b latch vddd vssd quivra_clockgen
xbias iref mode vcmi vb1_tail vb1_load vb1_rep vb1_pload vb2_tail vb2_load vb2_rep vb2_pload vdda vssa quivra_bias
xint1 vinp vinn v1p v1n v2p v2n d d_b vcm vcmi vrefp vrefn
+ ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph2t ph2t_b clr clr_b
+ gph1 gph1_b gph2 gph2_b gdis gdis_b vb1_tail vb1_load vb1_rep vb1_pload vdda vssa vddd vssd quivra_integrator1
xint2 v1p v1n v2p v2n d d_b vcm vcmi vrefp vrefn
+ ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph2t ph2t_b clr clr_b vb2_tail vb2_load vb2_rep vb2_pload vdda vssa vddd vssd quivra_integrator2

* the real comparator loads v2, its decision goes to a dummy load since the bench drives d
xcomp v2p v2n latch dcomp dcomp_b vddd vssd quivra_comparator
cdcomp dcomp 0 30f
cdcomp_b dcomp_b 0 30f

.options method=gear
.tran 0.02n {tstop}
.save v(ph2) v(d) v(v1p) v(v1n)

.control
run
set wr_singlescale
set wr_vecnames
wrdata int1_settle.txt v(ph2) v(d) v(v1p) v(v1n)
.endc
.end
