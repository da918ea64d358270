quivra mod_switch: whole modulator moved between narrow and wide mode while running, dc input at a quarter of full scale

.include cells/quivra_integrator1.spice
.include cells/quivra_integrator2.spice
.include cells/quivra_modulator.spice

.param tramp = 1u
.param tclk_narrow = {1 / 25.6meg}
.param tclk_wide = {1 / 44.8meg}
.param vin = 0.125

* 0 runs narrow to wide, 1 wide to narrow (signoff sim --at from_wide=1)
.param from_wide = 0
.param tclk_first = {from_wide ? tclk_wide : tclk_narrow}
.param tclk_second = {from_wide ? tclk_narrow : tclk_wide}
.param trelease = {tramp + 0.3 * tclk_first + 0.37n}

* ready rises about 26 clocks after the ramp in narrow mode and 43 in wide mode, so the mode pin
* moves some 68 clocks after ready, three quarters into a clock period while the clock is low; the
* first rising edge of the new clock follows a quarter of its period later
.param switch_clocks = {from_wide ? 110.75 : 90.75}
.param tswitch = {tramp + switch_clocks * tclk_first + 0.37n}
.param tsecond = {tswitch + 0.25 * tclk_second}

* ready is high again about 45 wide or 28 narrow clocks after the change, which leaves 67 wide or
* 84 narrow clocks of bitstream in the new mode
.param tstop = {tsecond + 112 * tclk_second}
.param mode_first = {from_wide * vdd}
.param mode_second = {vdd - mode_first}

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

* bench clock, one generator before the switch and the other after it
* both generators are low at the switch, so the selected clock has no step there
vclk_first clk_first 0 pulse(0 {vdd} {tramp} 100p 100p {tclk_first / 2 - 100p} {tclk_first})
vclk_second clk_second 0 pulse(0 {vdd} {tsecond} 100p 100p {tclk_second / 2 - 100p} {tclk_second})
bclk clk_s 0 v = time < tswitch ? v(clk_first) : v(clk_second)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {trelease} 0 {trelease + 100p} {vdd})
rrst rst_s rst_n 50
vmode mode_s 0 pwl(0 0 {tramp} {mode_first} {tswitch} {mode_first} {tswitch + 100p} {mode_second})
rmode mode_s mode 50

xdut vinp vinn vrefp vrefn vcm iref clk mode rst_n dout ready vdda vssa vddd vssd quivra_modulator
cdout dout 0 50f
cready ready 0 50f

.options method=gear klu
.tran 0.5n {tstop}

* bias lines and both otas' cmfb nodes, for tracing the common mode through the clear
.save v(clk) v(mode) v(rst_n) v(ready) v(dout) v(xdut.clear_n) v(xdut.clr) v(xdut.bias_wide) v(xdut.resonator_on)
+ v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(vdda_s)
+ v(xdut.vcmi) v(xdut.ib1) v(xdut.xint1.xota.vb1_load) v(xdut.xint1.xota.vb1_rep) v(xdut.xint1.xota.vb1_pload)
+ v(xdut.ib2) v(xdut.xint2.xota.vb2_load) v(xdut.xint2.xota.vb2_rep) v(xdut.xint2.xota.vb2_pload)
+ v(xdut.xint1.xota.tail) v(xdut.xint1.xota.o1p) v(xdut.xint1.xota.o1n) v(xdut.xint1.xota.cm1) v(xdut.xint1.xota.cg1)
+ v(xdut.xint1.xota.r1pa) v(xdut.xint1.xota.r1pb) v(xdut.xint1.xota.cm2) v(xdut.xint1.xota.cg2)
+ v(xdut.xint1.xota.r2pa) v(xdut.xint1.xota.r2pb)
+ v(xdut.xint2.xota.tail) v(xdut.xint2.xota.o1p) v(xdut.xint2.xota.o1n) v(xdut.xint2.xota.cm1) v(xdut.xint2.xota.cg1)
+ v(xdut.xint2.xota.r1pa) v(xdut.xint2.xota.r1pb) v(xdut.xint2.xota.cm2) v(xdut.xint2.xota.cg2)
+ v(xdut.xint2.xota.r2pa) v(xdut.xint2.xota.r2pb)

.control
run
rusage time totalcputime
set wr_singlescale
set wr_vecnames
wrdata mod_switch.txt v(clk) v(mode) v(rst_n) v(ready) v(dout) v(xdut.clear_n) v(xdut.clr) v(xdut.bias_wide) v(xdut.resonator_on) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(vdda_s) v(xdut.vcmi) v(xdut.ib1) v(xdut.xint1.xota.vb1_load) v(xdut.xint1.xota.vb1_rep) v(xdut.xint1.xota.vb1_pload) v(xdut.ib2) v(xdut.xint2.xota.vb2_load) v(xdut.xint2.xota.vb2_rep) v(xdut.xint2.xota.vb2_pload) v(xdut.xint1.xota.tail) v(xdut.xint1.xota.o1p) v(xdut.xint1.xota.o1n) v(xdut.xint1.xota.cm1) v(xdut.xint1.xota.cg1) v(xdut.xint1.xota.r1pa) v(xdut.xint1.xota.r1pb) v(xdut.xint1.xota.cm2) v(xdut.xint1.xota.cg2) v(xdut.xint1.xota.r2pa) v(xdut.xint1.xota.r2pb) v(xdut.xint2.xota.tail) v(xdut.xint2.xota.o1p) v(xdut.xint2.xota.o1n) v(xdut.xint2.xota.cm1) v(xdut.xint2.xota.cg1) v(xdut.xint2.xota.r1pa) v(xdut.xint2.xota.r1pb) v(xdut.xint2.xota.cm2) v(xdut.xint2.xota.cg2) v(xdut.xint2.xota.r2pa) v(xdut.xint2.xota.r2pb)
.endc
.end
