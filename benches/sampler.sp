quivra sampler: bootstrapped input switches, reference switches and the first integrator's ph2 load

.param fclk = 44.8meg
.param tclk = {1 / fclk}
.param fin = {fclk / 64}
.param tstart = 5n
.param nstart = 4
.param tstop = {tstart + (nstart + 64) * tclk}
.param vcmi = 0.4
.param amplitude = 0.25

* the sine is placed so that the k-th held sample sits at (k + 1/4) / 64 of its period,
* which keeps every sample clear of a zero crossing and makes d follow its sign
.param tsample = {tstart + tclk / 2 + 0.4n}
.param phase = {360 * (0.25 - tsample / tclk) / 64}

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
vvcmi vcmi_s 0 {vcmi}
rvcmi vcmi_s vcmi 25
cvcmi vcmi 0 100p

* input, 1 vpp differential at fclk / 64, 100 ohm per side
vvinp vinp_s 0 sin({vcm} {amplitude} {fin} 0 0 {phase})
rvinp vinp_s inp 100
vvinn vinn_s 0 sin({vcm} {-amplitude} {fin} 0 0 {phase})
rvinn vinn_s inn 100

* clock and controls, wide mode
vclk clk_s 0 pulse(0 {vdd} {tstart} 100p 100p {tclk / 2 - 100p} {tclk})
rclk clk_s clk 50
vclear clear_s 0 {vdd}
rclear clear_s clear_n 50
vmode mode_s 0 {vdd}
rmode mode_s mode 50

* decision high for the negative half of the input, so each plate goes to the reference opposite its input
* it changes 1 ns after the rising clk, as the comparator's latch does
vd d_s 0 pulse(0 {vdd} {tstart + 32 * tclk + 1n} 100p 100p {32 * tclk - 100p} {64 * tclk})
rd d_s d 50
vdb db_s 0 pulse({vdd} 0 {tstart + 32 * tclk + 1n} 100p 100p {32 * tclk - 100p} {64 * tclk})
rdb db_s d_b 50

xclock clk clear_n mode ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph2t ph2t_b clr clr_b
+ gph1 gph1_b gph2 gph2_b gdis gdis_b latch vddd vssd quivra_clockgen
xsampler inp inn platep platen topp topn vcmi ph1 ph1_b ph1d ph1d_b vdda vssa quivra_sampler
xdac platep platen d d_b ph2d ph2d_b vrefp vrefn vdda vssa vddd vssd quivra_refswitch

* first integrator's transfer switches, as in quivra_integrator1
xtransp sumn ph2t topp vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtransn sump ph2t topn vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
cwire_topp topp vssa 20f
cwire_topn topn vssa 20f

* summing nodes held at vcmi by the bench in place of the first ota's virtual ground
vvsump sump_s 0 {vcmi}
rvsump sump_s sump 25
cvsump sump 0 100p
vvsumn sumn_s 0 {vcmi}
rvsumn sumn_s sumn 25
cvsumn sumn 0 100p

* other gate loads on the clock generator
cph1 ph1 0 200f
cph1_b ph1_b 0 200f
cph1d ph1d 0 200f
cph1d_b ph1d_b 0 200f
cph2 ph2 0 200f
cph2_b ph2_b 0 200f
cph2d ph2d 0 200f
cph2d_b ph2d_b 0 200f
clatch latch 0 100f

.options method=gear
.tran 20p {tstop}

* the post script takes the differential voltage across cs1 where ph1d falls, since the top plates
* are open by then and it is the charge that ph2 transfers, without the dac step
.control
save ph1 ph1_b ph1d ph1d_b ph2 ph2d ph2d_b d d_b vdda vssa vddd vssd vrefp vrefn vcmi inp inn platep platen topp topn
+ xsampler.gp xsampler.gn xsampler.ctopp xsampler.ctopn xsampler.cbotp xsampler.cbotn
+ xsampler.ngp xsampler.ngn xsampler.casp xsampler.casn xsampler.holdp xsampler.holdn xsampler.holdmidp xsampler.holdmidn
+ xdac.lop_in xdac.lop xdac.lon_in xdac.lon
+ xdac.hip_in xdac.hip_n xdac.hin_in xdac.hin_n
run
rusage traniter tranpoints trantime
set wr_singlescale
set wr_vecnames
set numdgt = 10
wrdata sampler.txt all
.endc
.end
