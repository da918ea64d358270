quivra int1_settle: first integrator's full and half steps in wide mode, against their settled values

.include cells/quivra_integrator1.spice
.include cells/quivra_integrator2.spice

.param fclk = 44.8meg
.param tclk = {1 / fclk}
.param tramp = 200n
.param tstart = 10n
.param kstep = 30
.param vin = 0.5

* vstep is the differential input sampled in the step's ph1, altered between the two runs.
* 0.5 gives the full 0.5 v step on v1, 0 half of it.
* the clock stops low after the step's ph1, so the step's ph2 lasts until the step has fully settled.
* the post script ends the settling window where a normal ph2 would fall, one ph2 width after its rise.
.param vstep = 0.5
.param tlong = 120n
.param npulse = {kstep + 1}
.param tstop = {tstart + (kstep + 2) * tclk + tlong}

* supplies ramp together with every bench level, as at power-up
* an operating point with the supplies up leaves the switched-capacitor cmfb nodes undefined and the
* ota outputs at a rail, whose recovery drags vcmi far down through clear
vvdda vdda_s 0 pwl(0 0 {tramp} {vdd})
rvdda vdda_s vdda 0.1
vvddd vddd_s 0 pwl(0 0 {tramp} {vdd})
rvddd vddd_s vddd 0.1
vvssa vssa 0 0
vvssd vssd 0 0
vvrefp vrefp_s 0 pwl(0 0 {tramp} {vrefp})
rvrefp vrefp_s vrefp 25
cvrefp vrefp 0 100p
vvrefn vrefn_s 0 pwl(0 0 {tramp} {vrefn})
rvrefn vrefn_s vrefn 25
cvrefn vrefn 0 100p
vvcm vcm_s 0 pwl(0 0 {tramp} {vcm})
rvcm vcm_s vcm 25
cvcm vcm 0 100p
iiref vdda iref pwl(0 0 {tramp} 10u)
riref iref 0 100meg

* full-scale input, 100 ohm per side, vstep during the step's ph1
* it moves in the ph2 before and returns in the step's own ph2, while the input switches are open
.param tin1 = {tstart + kstep * tclk - 3n}
.param tin2 = {tstart + kstep * tclk + tclk / 2 + 2n}
vvinp vinp_s 0 pwl(0 0 {tramp} {vcm + vin / 2} {tin1} {vcm + vin / 2} {tin1 + 0.2n} {vcm + vstep / 2}
+ {tin2} {vcm + vstep / 2} {tin2 + 0.2n} {vcm + vin / 2})
rvinp vinp_s vinp 100
vvinn vinn_s 0 pwl(0 0 {tramp} {vcm - vin / 2} {tin1} {vcm - vin / 2} {tin1 + 0.2n} {vcm - vstep / 2}
+ {tin2} {vcm - vstep / 2} {tin2 + 0.2n} {vcm - vin / 2})
rvinn vinn_s vinn 100

* clock from the start of the ramp, clear until ten clocks after it, wide mode
vclk clk_s 0 pulse(0 {vdd} {tstart} 100p 100p {tclk / 2 - 100p} {tclk} {npulse})
rclk clk_s clk 50
* released off the clock edges, which can stop the run
vrst rst_s 0 pwl(0 0 {tstart + 19 * tclk + 0.37n} 0 {tstart + 19 * tclk + 0.47n} {vdd})
rrst rst_s clear_n 50
vmode mode_s 0 {vdd}
rmode mode_s mode 50

* decision from the bench, 1 until cycle kstep and 0 from then on, so the dac adds to the sampled input
* in the step's ph2
vd d_s 0 pwl(0 {vdd} {tstart + kstep * tclk + 1n} {vdd} {tstart + kstep * tclk + 1.1n} 0)
rd d_s d 50
vdb db_s 0 pwl(0 0 {tstart + kstep * tclk + 1n} 0 {tstart + kstep * tclk + 1.1n} {vdd})
rdb db_s d_b 50

xclock clk clear_n mode ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph2t ph2t_b clr clr_b
+ gph1 gph1_b gph2 gph2_b gdis gdis_b latch vddd vssd quivra_clockgen
xbias iref mode vcmi ib1 ib2 vdda vssa quivra_bias
xint1 vinp vinn v1p v1n v2p v2n d d_b vcm vcmi vrefp vrefn
+ ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph2t ph2t_b clr clr_b
+ gph1 gph1_b gph2 gph2_b gdis gdis_b ib1 vdda vssa vddd vssd quivra_integrator1
* the second integrator takes its decision from the comparator, a first-order loop of its own around v1,
* so v2 stays near zero and the resonator's return stays small and equal in every run
xint2 v1p v1n v2p v2n dcomp dcomp_b vcm vcmi vrefp vrefn
+ ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph2t ph2t_b clr clr_b ib2 vdda vssa vddd vssd quivra_integrator2
xcomp v2p v2n latch dcomp dcomp_b vddd vssd quivra_comparator

.options method=gear
.tran 0.02n {tstop}

* full and half steps
.control
set wr_singlescale
set wr_vecnames
save v(ph1) v(ph2) v(d) v(v1p) v(v1n) v(vinp_s) v(vinn_s) v(vrefp_s) v(vrefn_s)
run
rusage traniter tranpoints trantime
wrdata int1_full.txt v(ph1) v(ph2) v(d) v(v1p) v(v1n) v(vinp_s) v(vinn_s) v(vrefp_s) v(vrefn_s)
alterparam vstep = 0
reset
run
rusage traniter tranpoints trantime
wrdata int1_half.txt v(ph1) v(ph2) v(d) v(v1p) v(v1n) v(vinp_s) v(vinn_s) v(vrefp_s) v(vrefn_s)
.endc
.end
