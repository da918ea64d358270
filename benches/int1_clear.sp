quivra int1_clear: both integrators driven from zero by full steps, then cleared for 40 clocks

.include cells/quivra_integrator1.spice
.include cells/quivra_integrator2.spice

* each set with signoff sim --at: the starting mode (1 wide), the full steps before the clear (one
* leaves v1 near +0.5 v, six saturate it, a drive of 0 leaves v1 near zero), a mode change one clock
* into the clear, and a diagnostic capacitor that holds vcmi near vcmi_level
.param mode = 1
.param drive = 1
.param drive_clocks = 1
.param mode_step = 0
.param vcmi_hold = 0
.param vcmi_level = 0.46
.param fclk = {25.6meg + mode * 19.2meg}
.param tclk = {1 / fclk}
.param tramp = 200n
.param tstart = 10n
.param tready = {tstart + 39 * tclk + 0.37n}
.param tdrive = {tstart + 39 * tclk - tclk / 4}
.param tdrive_end = {tdrive + drive_clocks * tclk}
.param tclear = {tstart + 47 * tclk + 0.37n}
.param tstep = {tclear + tclk}
.param trelease = {tstart + 87 * tclk + 0.37n}
.param tstop = {tstart + 92 * tclk + 3n}
.param mode_before = {mode * vdd}
.param mode_after = {mode_step ? vdd - mode_before : mode_before}

* supplies ramp together with every bench level
vvdda vdda_s 0 pwl(0 0 {tramp} {vdd})
rvdda vdda_s vdda 0.1
vvddd vddd_s 0 pwl(0 0 {tramp} {vdd})
rvddd vddd_s vddd 0.1
vvssa vssa 0 0
vvssd vssd 0 0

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

vclk clk_s 0 pulse(0 {vdd} {tstart} 100p 100p {tclk / 2 - 100p} {tclk})
rclk clk_s clk 50
vmode mode_s 0 pwl(0 0 {tramp} {mode_before} {tstep} {mode_before} {tstep + 0.1n} {mode_after})
rmode mode_s mode 50

* the decision stays low, so a differential input of -0.5 v holds v1 and +0.5 v is a full step up
* of about 0.5 v on v1
vvinp vinp_s 0 pwl(0 0 {tramp} {vcm - 0.25} {tdrive} {vcm - 0.25} {tdrive + 0.2n} {vcm - 0.25 + drive / 2}
+ {tdrive_end} {vcm - 0.25 + drive / 2} {tdrive_end + 0.2n} {vcm - 0.25})
rvinp vinp_s vinp 100
vvinn vinn_s 0 pwl(0 0 {tramp} {vcm + 0.25} {tdrive} {vcm + 0.25} {tdrive + 0.2n} {vcm + 0.25 - drive / 2}
+ {tdrive_end} {vcm + 0.25 - drive / 2} {tdrive_end + 0.2n} {vcm + 0.25})
rvinn vinn_s vinn 100
vd d_s 0 0
rd d_s d 50
vdb db_s 0 pwl(0 0 {tramp} {vdd})
rdb db_s d_b 50

* clear for 39 clocks through start-up, as long as the modulator's, then 40 clocks from the driven state
vclear clear_s 0 pwl(0 0 {tready} 0 {tready + 0.1n} {vdd}
+ {tclear} {vdd} {tclear + 0.1n} 0 {trelease} 0 {trelease + 0.1n} {vdd})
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

* diagnostic only, never part of the design
* the capacitor's far plate ramps with the supply to about vcmi's settled level, so it holds vcmi
* there and not at ground
vvcmi_level vcmi_level 0 pwl(0 0 {tramp} {vcmi_level})
cvcmi_hold vcmi vcmi_level {vcmi_hold}

.options method=gear klu
.tran 0.5n {tstop}

.save v(clk) v(mode) v(clear_n) v(clr) v(v1p) v(v1n) v(v2p) v(v2n) v(vcmi) v(vdda_s) v(xint1.xota.vb1_pload)
+ v(ib1) v(xint1.xota.vb1_rep) v(xint1.xota.vb1_load) v(xint1.sump) v(xint1.sumn) v(xint1.xota.tail) v(xint1.xota.o1p) v(xint1.xota.o1n)
+ v(xint1.xota.cm1) v(xint1.xota.cg1) v(xint1.xota.cm2) v(xint1.xota.cg2)

.control
run
rusage time totalcputime
set wr_singlescale
set wr_vecnames
wrdata int1_clear.txt v(clk) v(mode) v(clear_n) v(clr) v(v1p) v(v1n) v(v2p) v(v2n) v(vcmi) v(vdda_s) v(xint1.xota.vb1_pload) v(ib1) v(xint1.xota.vb1_rep) v(xint1.xota.vb1_load) v(xint1.sump) v(xint1.sumn) v(xint1.xota.tail) v(xint1.xota.o1p) v(xint1.xota.o1n) v(xint1.xota.cm1) v(xint1.xota.cg1) v(xint1.xota.cm2) v(xint1.xota.cg2)
.endc
.end
