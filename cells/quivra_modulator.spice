* quivra modulator top level
.subckt quivra_modulator vinp vinn vrefp vrefn vcm iref clk mode rst_n dout ready vdda vssa vddd vssd

* clocks
* rst_n drives the clear directly, and ready is the clear drive's complement, until the control logic is in
xclock clk rst_n mode ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph2t ph2t_b clr ready
+ gph1 gph1_b gph2 gph2_b gdis gdis_b latch vddd vssd quivra_clockgen

* bias, selected by mode directly
xbias iref mode vcmi vb1_tail vb1_load vb1_rep vb1_pload vb2_tail vb2_load vb2_rep vb2_pload vdda vssa quivra_bias

* loop
xint1 vinp vinn v1p v1n v2p v2n dout d_b vcm vcmi vrefp vrefn
+ ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph2t ph2t_b clr ready
+ gph1 gph1_b gph2 gph2_b gdis gdis_b vb1_tail vb1_load vb1_rep vb1_pload vdda vssa vddd vssd quivra_integrator1
xint2 v1p v1n v2p v2n dout d_b vcm vcmi vrefp vrefn
+ ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph2t ph2t_b clr ready vb2_tail vb2_load vb2_rep vb2_pload vdda vssa vddd vssd quivra_integrator2
xcomp v2p v2n latch dout d_b vddd vssd quivra_comparator

.ends quivra_modulator
