quivra mod_dc: whole modulator from power-up, dc input at a quarter of full scale

.include cells/quivra_integrator1.spice
.include cells/quivra_integrator2.spice
.include cells/quivra_modulator.spice

.param tramp = 1u
.param fclk = {25.6meg + mode * 19.2meg}
.param tclk = {1 / fclk}
* reset is released just after the ramp, between clock edges; the logic then holds clear for
* 23 clocks in narrow mode and 40 in wide mode (under 1 us), and raises ready a clock later
.param trelease = {tramp + 0.3 * tclk + 0.37n}
.param tstop = {tramp + (23 + mode * 17 + 5 + 257) * tclk}
.param vin = 0.125

* control logic models
* the logic's outputs follow its inputs by 0.6 ns, longer than the 0.5 ns maximum step, so d_cosim
* never has to cut back a timestep that has already passed the output
.model quivra_logic_in adc_bridge(in_low = {0.5 * vdd} in_high = {0.5 * vdd} rise_delay = 10p fall_delay = 10p)
.model quivra_logic_out dac_bridge(out_low = 0 out_high = {vdd} t_rise = 100p t_fall = 100p)
.model quivra_control_logic d_cosim simulation = "ivlng" delay = 0.6n
+ sim_args = ["$ROOT/build/control/quivra_control_cosim.vvp"]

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

* clock from the end of the ramp
vclk clk_s 0 pulse(0 {vdd} {tramp} 100p 100p {tclk / 2 - 100p} {tclk})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {trelease} 0 {trelease + 100p} {vdd})
rrst rst_s rst_n 50
vmode mode_s 0 pwl(0 0 {tramp} {mode * vdd})
rmode mode_s mode 50

xdut vinp vinn vrefp vrefn vcm iref clk mode rst_n dout ready vdda vssa vddd vssd quivra_modulator
cdout dout 0 50f
cready ready 0 50f

* trapezoidal steps take a third fewer points than gear here, with the same bitstream to one or two
* decisions of 256 and power within 0.25% at four corners
.options method=trap klu
.tran 0.5n {tstop}
.save v(clk) v(rst_n) v(ready) v(dout) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
+ v(vdda_s) v(vddd_s) v(vrefp_s) v(vrefn_s) v(vcm_s)
+ i(vvdda) i(vvddd) i(vvrefp) i(vvrefn) i(vvcm)

.control
* with event-driven instances present ngspice lowers trtol to 1 unless xtrtol is set; 7 is the
* default that every analog-only bench runs with (doc/notes, whole-modulator run time)
set xtrtol=7
run
rusage traniter tranpoints trantime
set wr_singlescale
set wr_vecnames
wrdata mod_dc.txt v(clk) v(rst_n) v(ready) v(dout) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(vdda_s) v(vddd_s) v(vrefp_s) v(vrefn_s) v(vcm_s) i(vvdda) i(vvddd) i(vvrefp) i(vvrefn) i(vvcm)
.endc
.end
