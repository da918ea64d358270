quivra int1_settle: first integrator's steps of both signs from nonzero v1, wide mode, three reference sources

.include cells/quivra_integrator1.spice
.include cells/quivra_integrator2.spice

.param fclk = 44.8meg
.param tclk = {1 / fclk}
.param tramp = 200n
.param tstart = 10n

* the sequence: a block of 16 clocks, 14 steps and 2 idle clocks, run four times after kseq clocks
* blocks 0, 1 and 2 run on the normal clock, each with its own reference source;
* block 3 runs with every ph2 lengthened to tlong, and gives each step's settled size
.param kseq = 30
.param nreal = {kseq + 48}
.param tlong = 50n
.param tslow = {tclk / 2 + tlong}
.param tseq = {tstart + kseq * tclk}
.param tstretch = {tstart + nreal * tclk}
.param tstop = {tstretch + 15 * tslow + tclk / 2 + tlong}

* cycle counter u: 0 at the rise of clk in the first step of block 0, one per clock, negative before
vu u 0 pwl(0 {-kseq - tstart / tclk} {tstretch} {48} {tstretch + 16 * tslow} {64})

* per step (vin, d), with v1 in units of 0.25 v, cs1/ci1 = 0.5 and vdac = -0.5 v for d = 0:
*  1 (+0.5, 0)  0 -> +2    2 (-0.5, 1) +2 -> 0    3 (-0.5, 1)  0 -> -2    4 (+0.5, 0) -2 -> 0
*  5 (0, 0)     0 -> +1    6 (0, 1)    +1 -> 0    7 (0, 1)     0 -> -1    8 (0, 0)    -1 -> 0
*  9 (0, 0)     0 -> +1   10 (-0.5, 1) +1 -> -1  11 (0, 0)    -1 -> 0    12 (0, 1)     0 -> -1
* 13 (+0.5, 0) -1 -> +1   14 (0, 1)    +1 -> 0   then two idle clocks at (+0.5, 1), a zero step
* before the sequence every clock is idle, so v1 stays at zero after clear
* input and decision change 0.05 clock into the step's ph1, so that no edge falls in a ph2; the
* sampler tracks the new input for the rest of ph1
.func wrap(x) {x - 16 * floor(x / 16)}
bvin vin 0 v = v(u) < 0.05 ? 0.5 : pwl(wrap(v(u) - 0.05),
+ 0, 0.5, 0.01, 0.5, 1, 0.5, 1.01, -0.5, 2, -0.5, 2.01, -0.5, 3, -0.5, 3.01, 0.5,
+ 4, 0.5, 4.01, 0, 5, 0, 5.01, 0, 6, 0, 6.01, 0, 7, 0, 7.01, 0,
+ 8, 0, 8.01, 0, 9, 0, 9.01, -0.5, 10, -0.5, 10.01, 0, 11, 0, 11.01, 0,
+ 12, 0, 12.01, 0.5, 13, 0.5, 13.01, 0, 14, 0, 14.01, 0.5, 16, 0.5)
bdec dec 0 v = v(u) < 0.05 ? 1 : pwl(wrap(v(u) - 0.05),
+ 0, 0, 1, 0, 1.01, 1, 3, 1, 3.01, 0, 5, 0, 5.01, 1, 7, 1, 7.01, 0,
+ 9, 0, 9.01, 1, 10, 1, 10.01, 0, 11, 0, 11.01, 1, 12, 1, 12.01, 0,
+ 13, 0, 13.01, 1, 15.99, 1, 16, 0)
* the second integrator's decision from the bench: 0110 0110 0101 0101 keeps v2 within about 0.3 v,
* and before the sequence it alternates
bdec2 dec2 0 v = v(u) < 0.05 ? (v(u) - 0.05 - 2 * floor((v(u) - 0.05) / 2) > 1 ? 1 : 0) : pwl(wrap(v(u) - 0.05),
+ 0, 0, 1, 0, 1.01, 1, 3, 1, 3.01, 0, 5, 0, 5.01, 1, 7, 1, 7.01, 0,
+ 9, 0, 9.01, 1, 10, 1, 10.01, 0, 11, 0, 11.01, 1, 12, 1, 12.01, 0,
+ 13, 0, 13.01, 1, 14, 1, 14.01, 0, 15, 0, 15.01, 1, 15.99, 1, 16, 0)

* supplies ramp together with every bench level, as at power-up
* an operating point with the supplies up leaves the switched-capacitor cmfb nodes undefined and the
* ota outputs at a rail, whose recovery drags vcmi far down through clear
vvdda vdda_s 0 pwl(0 0 {tramp} {vdd})
rvdda vdda_s vdda 0.1
vvddd vddd_s 0 pwl(0 0 {tramp} {vdd})
rvddd vddd_s vddd 0.1
vvssa vssa 0 0
vvssd vssd 0 0
iiref vdda iref pwl(0 0 {tramp} 10u)
riref iref 0 100meg

* reference and vcm lines, three sources switched between the blocks in the first idle clock's ph1:
* a, 25 ohm with 100 pf (the other benches' source), before and in block 0
* b, 10 ohm with no capacitor, in block 1
* c, 10 ohm with 100 pf, in blocks 2 and 3
vvrefp vrefp_s 0 pwl(0 0 {tramp} {vrefp})
vvrefn vrefn_s 0 pwl(0 0 {tramp} {vrefn})
vvcm vcm_s 0 pwl(0 0 {tramp} {vcm})
rrefpa vrefp_s vrefp_a 25
crefpa vrefp_a 0 100p
rrefpb vrefp_s vrefp_b 10
rrefpc vrefp_s vrefp_c 10
crefpc vrefp_c 0 100p
rrefna vrefn_s vrefn_a 25
crefna vrefn_a 0 100p
rrefnb vrefn_s vrefn_b 10
rrefnc vrefn_s vrefn_c 10
crefnc vrefn_c 0 100p
rcma vcm_s vcm_a 25
ccma vcm_a 0 100p
rcmb vcm_s vcm_b 10
rcmc vcm_s vcm_c 10
ccmc vcm_c 0 100p
.model swline sw(vt=0.5 vh=0.1 ron=1m roff=1t)
vsela sela 0 pwl(0 1 {tseq + 14.25 * tclk} 1 {tseq + 14.26 * tclk} 0)
vselb selb 0 pwl(0 0 {tseq + 14.25 * tclk} 0 {tseq + 14.26 * tclk} 1 {tseq + 30.25 * tclk} 1 {tseq + 30.26 * tclk} 0)
vselc selc 0 pwl(0 0 {tseq + 30.25 * tclk} 0 {tseq + 30.26 * tclk} 1)
srefpa vrefp vrefp_a sela 0 swline
srefpb vrefp vrefp_b selb 0 swline
srefpc vrefp vrefp_c selc 0 swline
srefna vrefn vrefn_a sela 0 swline
srefnb vrefn vrefn_b selb 0 swline
srefnc vrefn vrefn_c selc 0 swline
scma vcm vcm_a sela 0 swline
scmb vcm vcm_b selb 0 swline
scmc vcm vcm_c selc 0 swline

* input, 50 ohm a leg, ramped with the supplies
bvinp vinp_s 0 v = ({vcm} + v(vin) / 2) * min(time / {tramp}, 1)
rvinp vinp_s vinp 50
bvinn vinn_s 0 v = ({vcm} - v(vin) / 2) * min(time / {tramp}, 1)
rvinn vinn_s vinn 50

* 44.8 mhz at 50% duty through a kit clock buffer, then every ph2 of block 3 lengthened to tlong;
* block 3 keeps its two idle clocks, whose steps give the resonator's return against v2
vclka clk_a 0 pulse(0 {vdd} {tstart} 100p 100p {tclk / 2 - 100p} {tclk} {nreal})
vclkb clk_s clk_a pulse(0 {vdd} {tstretch} 100p 100p {tclk / 2 - 100p} {tslow} 16)
xclkbuf clk_s vssd vssd vddd vddd clk sky130_fd_sc_hd__clkbuf_4
* clear until nine clocks after the ramp, released off the clock edges, which can stop the run
vrst rst_s 0 pwl(0 0 {tstart + 19 * tclk + 0.37n} 0 {tstart + 19 * tclk + 0.47n} {vdd})
rrst rst_s clear_n 50
vmode mode_s 0 {vdd}
rmode mode_s mode 50

* decisions as logic levels, 100 ps edges from the pwl steps above
bd d_s 0 v = {vdd} * v(dec)
rd d_s d 50
bdb db_s 0 v = {vdd} * (1 - v(dec))
rdb db_s d_b 50
bd2 d2_s 0 v = {vdd} * v(dec2)
rd2 d2_s d2 50
bd2b d2b_s 0 v = {vdd} * (1 - v(dec2))
rd2b d2b_s d2_b 50

xclock clk clear_n mode ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph2t ph2t_b clr clr_b
+ gph1 gph1_b gph2 gph2_b gdis gdis_b latch vddd vssd quivra_clockgen
xbias iref mode vcmi ib1 ib2 vdda vssa quivra_bias
xint1 vinp vinn v1p v1n v2p v2n d d_b vcm vcmi vrefp vrefn
+ ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph2t ph2t_b clr clr_b
+ gph1 gph1_b gph2 gph2_b gdis gdis_b ib1 vdda vssa vddd vssd quivra_integrator1
xint2 v1p v1n v2p v2n d2 d2_b vcm vcmi vrefp vrefn
+ ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph2t ph2t_b clr clr_b ib2 vdda vssa vddd vssd quivra_integrator2
* the comparator loads v2 as in the modulator; its decision is not used
xcomp v2p v2n latch dcomp dcomp_b vddd vssd quivra_comparator

* a 50 ps maximum step reads the settling within 0.06 ns of a 20 ps one at ss_hot, in 56% of the time
.options method=gear
.tran 0.05n {tstop}

.control
set wr_singlescale
set wr_vecnames
save v(u) v(ph2t) v(vin) v(d) v(d2) v(v1p) v(v1n) v(v2p) v(v2n) v(vrefp) v(vrefn)
run
rusage traniter tranpoints trantime
wrdata int1_steps.txt v(u) v(ph2t) v(vin) v(d) v(d2) v(v1p) v(v1n) v(v2p) v(v2n) v(vrefp) v(vrefn)
.endc
.end
