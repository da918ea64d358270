* quivra modulator top level
.subckt quivra_modulator vinp vinn vrefp vrefn vcm iref clk mode rst_n dout ready vdda vssa vddd vssd

* control logic, event-driven from its synthesised netlist
* the bridge and cosim models come from the bench, which knows where the compiled netlist lies
acontrol_in [clk rst_n mode decision] [clk_logic rst_n_logic mode_logic decision_logic] quivra_logic_in
acontrol [clk_logic rst_n_logic mode_logic decision_logic]
+ [clear_n_logic bias_wide_logic resonator_on_logic dout_logic ready_logic] quivra_control_logic
acontrol_out [clear_n_logic bias_wide_logic resonator_on_logic dout_logic ready_logic]
+ [clear_n_drive bias_wide_drive resonator_on_drive dout_drive ready_drive] quivra_logic_out

* each logic output reaches the analog blocks through a kit buffer
xbuf_clear clear_n_drive vssd vssd vddd vddd clear_n sky130_fd_sc_hd__buf_2 $ one clock generator gate and 10 fF of wire, changes about 1 ns into ph2
xbuf_bias bias_wide_drive vssd vssd vddd vddd bias_wide sky130_fd_sc_hd__buf_2 $ one mode switch gate in the bias, static outside clear
xbuf_resonator resonator_on_drive vssd vssd vddd vddd resonator_on sky130_fd_sc_hd__buf_2 $ the resonator enable gates, static outside clear
xbuf_dout dout_drive vssd vssd vddd vddd dout sky130_fd_sc_hd__buf_2 $ the 50 fF pin load within 1.05 ns of the falling clk at ss_cold, half a period before it is read
xbuf_ready ready_drive vssd vssd vddd vddd ready sky130_fd_sc_hd__buf_2 $ the 50 fF pin load, static once clear has ended

* clocks
xclock clk clear_n resonator_on ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph2t ph2t_b clr clr_b
+ gph1 gph1_b gph2 gph2_b gdis gdis_b latch vddd vssd quivra_clockgen

* bias
xbias iref bias_wide vcmi ib1 ib2 vdda vssa quivra_bias

* loop
xint1 vinp vinn v1p v1n v2p v2n decision decision_b vcm vcmi vrefp vrefn
+ ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph2t ph2t_b clr clr_b
+ gph1 gph1_b gph2 gph2_b gdis gdis_b ib1 vdda vssa vddd vssd quivra_integrator1
xint2 v1p v1n v2p v2n decision decision_b vcm vcmi vrefp vrefn
+ ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph2t ph2t_b clr clr_b ib2 vdda vssa vddd vssd quivra_integrator2
xcomp v2p v2n latch decision decision_b vddd vssd quivra_comparator

* wire load estimates of the logic's nets
cwire_clear_n clear_n vssd 10f
cwire_bias_wide bias_wide vssd 10f
cwire_resonator_on resonator_on vssd 10f
cwire_decision_logic decision vssd 5f

.ends quivra_modulator
