quivra int_coeff: both integrators under a programmed input and decision, for the model's coefficients

.include cells/quivra_integrator1.spice
.include cells/quivra_integrator2.spice

.param fclk = {25.6meg + mode * 19.2meg}
.param tclk = {1 / fclk}
.param tramp = 200n
.param tstart = 10n
.param tstop = {tstart + 63 * tclk + 3n}

* supplies ramp together with every bench level, as in int1_settle
vvdda vdda_s 0 pwl(0 0 {tramp} {vdd})
rvdda vdda_s vdda 0.1
vvddd vddd_s 0 pwl(0 0 {tramp} {vdd})
rvddd vddd_s vddd 0.1
vvssa vssa 0 0
vvssd vssd 0 0
vramp ramp 0 pwl(0 0 {tramp} 1)

* references, 25 ohm and 100 pf of bench decoupling each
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

* clock from tstart, mode from the runner
vclk clk_s 0 pulse(0 {vdd} {tstart} 100p 100p {tclk / 2 - 100p} {tclk})
rclk clk_s clk 50
vmode mode_s 0 pwl(0 0 {tramp} {mode * vdd})
rmode mode_s mode 50

* programme, one value per clock
* the input u (differential volts) moves in the middle of the ph2 before the ph1 that samples it.
* the decision moves 1 ns after the rising clk, where the comparator's would, and holds through ph2.
* the steps bring v1 and v2 back near zero between segments, because two clocks of clear leave
* up to half of v1 at ss_cold. clear is released 0.37 ns after a rising clk, off the step grid,
* so the first cycle after it has a full ph2
vu u 0 pwl(
+ 0 0
* small steps of both signs, v1 and v2 swing through zero and back
+ {tstart + 19 * tclk - tclk / 4} 0 {tstart + 19 * tclk - tclk / 4 + 0.2n} 0.25
+ {tstart + 21 * tclk - tclk / 4} 0.25 {tstart + 21 * tclk - tclk / 4 + 0.2n} -0.25
+ {tstart + 25 * tclk - tclk / 4} -0.25 {tstart + 25 * tclk - tclk / 4 + 0.2n} 0.25
* half steps of both signs, back to zero
+ {tstart + 27 * tclk - tclk / 4} 0.25 {tstart + 27 * tclk - tclk / 4 + 0.2n} 0
* full step up, v2 ramps at zero d1, then held near +0.75 v
+ {tstart + 31 * tclk - tclk / 4} 0 {tstart + 31 * tclk - tclk / 4 + 0.2n} 0.5
+ {tstart + 32 * tclk - tclk / 4} 0.5 {tstart + 32 * tclk - tclk / 4 + 0.2n} -0.5
+ {tstart + 33 * tclk - tclk / 4} -0.5 {tstart + 33 * tclk - tclk / 4 + 0.2n} 0.5
* full steps down, v2 ramps down at zero d1, then held near -1 v
+ {tstart + 37 * tclk - tclk / 4} 0.5 {tstart + 37 * tclk - tclk / 4 + 0.2n} -0.5
+ {tstart + 39 * tclk - tclk / 4} -0.5 {tstart + 39 * tclk - tclk / 4 + 0.2n} 0.5
+ {tstart + 42 * tclk - tclk / 4} 0.5 {tstart + 42 * tclk - tclk / 4 + 0.2n} -0.5
* full step up, v2 back to zero at zero d1
+ {tstart + 46 * tclk - tclk / 4} -0.5 {tstart + 46 * tclk - tclk / 4 + 0.2n} 0.5
+ {tstart + 47 * tclk - tclk / 4} 0.5 {tstart + 47 * tclk - tclk / 4 + 0.2n} -0.5
* full steps up until both outputs saturate
+ {tstart + 51 * tclk - tclk / 4} -0.5 {tstart + 51 * tclk - tclk / 4 + 0.2n} 0.5
* full steps down until both outputs saturate
+ {tstart + 58 * tclk - tclk / 4} 0.5 {tstart + 58 * tclk - tclk / 4 + 0.2n} -0.5
+ )
ru u 0 1meg
bvinp vinp_s 0 v = v(ramp) * {vcm} + v(u) / 2
rvinp vinp_s vinp 100
bvinn vinn_s 0 v = v(ramp) * {vcm} - v(u) / 2
rvinn vinn_s vinn 100
vd d_s 0 pwl(
+ 0 0
* small steps of both signs, v1 and v2 swing through zero and back
+ {tstart + 19 * tclk + 1n} 0 {tstart + 19 * tclk + 1.1n} {vdd}
+ {tstart + 21 * tclk + 1n} {vdd} {tstart + 21 * tclk + 1.1n} 0
+ {tstart + 25 * tclk + 1n} 0 {tstart + 25 * tclk + 1.1n} {vdd}
* half steps of both signs, back to zero
+ {tstart + 28 * tclk + 1n} {vdd} {tstart + 28 * tclk + 1.1n} 0
+ {tstart + 30 * tclk + 1n} 0 {tstart + 30 * tclk + 1.1n} {vdd}
* full step up, v2 ramps at zero d1, then held near +0.75 v
+ {tstart + 31 * tclk + 1n} {vdd} {tstart + 31 * tclk + 1.1n} 0
+ {tstart + 33 * tclk + 1n} 0 {tstart + 33 * tclk + 1.1n} {vdd}
* full steps down, v2 ramps down at zero d1, then held near -1 v
+ {tstart + 42 * tclk + 1n} {vdd} {tstart + 42 * tclk + 1.1n} 0
* full step up, v2 back to zero at zero d1
* full steps up until both outputs saturate
* full steps down until both outputs saturate
+ {tstart + 58 * tclk + 1n} 0 {tstart + 58 * tclk + 1.1n} {vdd}
+ )
rd d_s d 50
bdb db_s 0 v = v(ramp) * {vdd} - v(d_s)
rdb db_s d_b 50
* clear through start-up, and again between the two saturation segments
vclear clear_s 0 pwl(0 0
+ {tstart + 19 * tclk + 0.37n} 0 {tstart + 19 * tclk + 0.47n} {vdd}
+ {tstart + 56 * tclk + 0.37n} {vdd} {tstart + 56 * tclk + 0.47n} 0
+ {tstart + 58 * tclk + 0.37n} 0 {tstart + 58 * tclk + 0.47n} {vdd})
rclear clear_s clear_n 50

xclock clk clear_n mode ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph2t ph2t_b clr clr_b
+ gph1 gph1_b gph2 gph2_b gdis gdis_b latch vddd vssd quivra_clockgen
xbias iref mode vcmi ib1 ib2 vdda vssa quivra_bias
xint1 vinp vinn v1p v1n v2p v2n d d_b vcm vcmi vrefp vrefn
+ ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph2t ph2t_b clr clr_b
+ gph1 gph1_b gph2 gph2_b gdis gdis_b ib1 vdda vssa vddd vssd quivra_integrator1
xint2 v1p v1n v2p v2n d d_b vcm vcmi vrefp vrefn
+ ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph2t ph2t_b clr clr_b ib2 vdda vssa vddd vssd quivra_integrator2

* the comparator loads v2 and the latch line, its own decision is left unused
xcomp v2p v2n latch dcomp dcomp_b vddd vssd quivra_comparator
cdcomp dcomp 0 50f

.options method=gear klu
.tran 0.5n {tstop}

.control
save v(ph2) v(clr) v(u) v(d) v(v1p) v(v1n) v(v2p) v(v2n)
run
rusage traniter tranpoints trantime
set wr_singlescale
set wr_vecnames
wrdata int_coeff.txt v(ph2) v(clr) v(u) v(d) v(v1p) v(v1n) v(v2p) v(v2n)
.endc
.end
