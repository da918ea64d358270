quivra mod_dc: whole modulator from power-up, dc input at a quarter of full scale

.include cells/quivra_integrator1.spice
.include cells/quivra_integrator2.spice
.include cells/quivra_modulator.spice

.param tramp = 1u
.param fclk = {25.6meg + mode * 19.2meg}
.param tclk = {1 / fclk}
* clear is released just after a falling clk edge, under 1 us after the ramp
* an edge on a clock edge, or a whole number of maximum steps before one, can stop the run
.param tclear = {tramp + (24 + mode * 19 + 0.5) * tclk + 0.37n}
.param tstop = {tclear + 257 * tclk}
.param vin = 0.125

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

* bias current into the pin from the analog supply
iiref vdda iref pwl(0 0 {tramp} 10u)
riref iref 0 100meg

* input, 100 ohm per side
vvinp vinp_s 0 pwl(0 0 {tramp} {vcm + vin / 2})
rvinp vinp_s vinp 100
vvinn vinn_s 0 pwl(0 0 {tramp} {vcm - vin / 2})
rvinn vinn_s vinn 100

* clock from the end of the ramp, reset released after clear
vclk clk_s 0 pulse(0 {vdd} {tramp} 100p 100p {tclk / 2 - 100p} {tclk})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {tclear} 0 {tclear + 100p} {vdd})
rrst rst_s rst_n 50
vmode mode_s 0 pwl(0 0 {tramp} {mode * vdd})
rmode mode_s mode 50

xdut vinp vinn vrefp vrefn vcm iref clk mode rst_n dout ready vdda vssa vddd vssd quivra_modulator
cdout dout 0 50f

.options method=gear klu
.tran 0.5n {tstop}
.save v(clk) v(rst_n) v(dout) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
+ v(vdda_s) v(vddd_s) v(vrefp_s) v(vrefn_s) v(vcm_s)
+ i(vvdda) i(vvddd) i(vvrefp) i(vvrefn) i(vvcm)

.control
run
rusage time totalcputime
set wr_singlescale
set wr_vecnames
wrdata mod_dc.txt v(clk) v(rst_n) v(dout) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(vdda_s) v(vddd_s) v(vrefp_s) v(vrefn_s) v(vcm_s) i(vvdda) i(vvddd) i(vvrefp) i(vvrefn) i(vvcm)
.endc
.end
