quivra comparator with the clock generator, decision delay and hysteresis

.param tp = {1/44.8e6}
* the delays want 10 ps steps; the trip points alone are the same with 100 ps
.param max_step = 10p

* supplies, clock and clear
vddd vddd 0 {vdd}
vssd vssd 0 0
vmode mode 0 {vdd}
vmax_step max_step 0 {max_step}
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p {tp/2-100p} {tp})
rclk clk_source clk 50
vclear clear_source 0 pwl(0 0 {3.3*tp} 0 {3.3*tp+100p} {vdd})
rclear clear_source clear_n 50

xclockgen clk clear_n mode ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph2t ph2t_b clr clr_b
+ gph1 gph1_b gph2 gph2_b gdis gdis_b latch vddd vssd quivra_clockgen

* switch gate loads as in the clock generator bench, latch loaded by the comparator alone
cph1 ph1 0 300f
cph1_b ph1_b 0 300f
cph1d ph1d 0 300f
cph1d_b ph1d_b 0 300f
cph2 ph2 0 200f
cph2_b ph2_b 0 200f
cph2d ph2d 0 300f
cph2d_b ph2d_b 0 300f
cph2t ph2t 0 200f
cph2t_b ph2t_b 0 200f
cclr clr 0 200f
cclr_b clr_b 0 200f
cgph1 gph1 0 30f
cgph1_b gph1_b 0 30f
cgph2 gph2 0 30f
cgph2_b gph2_b 0 30f
cgdis gdis 0 30f
cgdis_b gdis_b 0 30f

* input program, differential volts for each rising clk
* warm-up at -250 mV, then alternating overdrives from 1 to 250 mV, then
* a staircase where every step follows a +250 mV and a -250 mV decision.
* each value moves 1 ns after the falling clk, as v2 moves in ph2. an edge placed on a clock
* edge, or an exact number of maximum steps before one, can stop ngspice with a tiny timestep
vdiff diff 0 pwl(0 -0.25
+ {3.5*tp+1n} -0.25 {3.5*tp+1.2n} 0.001
+ {4.5*tp+1n} 0.001 {4.5*tp+1.2n} -0.001
+ {5.5*tp+1n} -0.001 {5.5*tp+1.2n} 0.002
+ {6.5*tp+1n} 0.002 {6.5*tp+1.2n} -0.002
+ {7.5*tp+1n} -0.002 {7.5*tp+1.2n} 0.005
+ {8.5*tp+1n} 0.005 {8.5*tp+1.2n} -0.005
+ {9.5*tp+1n} -0.005 {9.5*tp+1.2n} 0.01
+ {10.5*tp+1n} 0.01 {10.5*tp+1.2n} -0.01
+ {11.5*tp+1n} -0.01 {11.5*tp+1.2n} 0.025
+ {12.5*tp+1n} 0.025 {12.5*tp+1.2n} -0.025
+ {13.5*tp+1n} -0.025 {13.5*tp+1.2n} 0.05
+ {14.5*tp+1n} 0.05 {14.5*tp+1.2n} -0.05
+ {15.5*tp+1n} -0.05 {15.5*tp+1.2n} 0.1
+ {16.5*tp+1n} 0.1 {16.5*tp+1.2n} -0.1
+ {17.5*tp+1n} -0.1 {17.5*tp+1.2n} 0.25
+ {18.5*tp+1n} 0.25 {18.5*tp+1.2n} -0.25
+ {19.5*tp+1n} -0.25 {19.5*tp+1.2n} 0.25
+ {20.5*tp+1n} 0.25 {20.5*tp+1.2n} -0.012
+ {21.5*tp+1n} -0.012 {21.5*tp+1.2n} -0.25
+ {22.5*tp+1n} -0.25 {22.5*tp+1.2n} -0.012
+ {23.5*tp+1n} -0.012 {23.5*tp+1.2n} 0.25
+ {24.5*tp+1n} 0.25 {24.5*tp+1.2n} -0.008
+ {25.5*tp+1n} -0.008 {25.5*tp+1.2n} -0.25
+ {26.5*tp+1n} -0.25 {26.5*tp+1.2n} -0.008
+ {27.5*tp+1n} -0.008 {27.5*tp+1.2n} 0.25
+ {28.5*tp+1n} 0.25 {28.5*tp+1.2n} -0.005
+ {29.5*tp+1n} -0.005 {29.5*tp+1.2n} -0.25
+ {30.5*tp+1n} -0.25 {30.5*tp+1.2n} -0.005
+ {31.5*tp+1n} -0.005 {31.5*tp+1.2n} 0.25
+ {32.5*tp+1n} 0.25 {32.5*tp+1.2n} -0.003
+ {33.5*tp+1n} -0.003 {33.5*tp+1.2n} -0.25
+ {34.5*tp+1n} -0.25 {34.5*tp+1.2n} -0.003
+ {35.5*tp+1n} -0.003 {35.5*tp+1.2n} 0.25
+ {36.5*tp+1n} 0.25 {36.5*tp+1.2n} -0.002
+ {37.5*tp+1n} -0.002 {37.5*tp+1.2n} -0.25
+ {38.5*tp+1n} -0.25 {38.5*tp+1.2n} -0.002
+ {39.5*tp+1n} -0.002 {39.5*tp+1.2n} 0.25
+ {40.5*tp+1n} 0.25 {40.5*tp+1.2n} -0.001
+ {41.5*tp+1n} -0.001 {41.5*tp+1.2n} -0.25
+ {42.5*tp+1n} -0.25 {42.5*tp+1.2n} -0.001
+ {43.5*tp+1n} -0.001 {43.5*tp+1.2n} 0.25
+ {44.5*tp+1n} 0.25 {44.5*tp+1.2n} -0.0005
+ {45.5*tp+1n} -0.0005 {45.5*tp+1.2n} -0.25
+ {46.5*tp+1n} -0.25 {46.5*tp+1.2n} -0.0005
+ {47.5*tp+1n} -0.0005 {47.5*tp+1.2n} 0.25
+ {48.5*tp+1n} 0.25 {48.5*tp+1.2n} -0.00025
+ {49.5*tp+1n} -0.00025 {49.5*tp+1.2n} -0.25
+ {50.5*tp+1n} -0.25 {50.5*tp+1.2n} -0.00025
+ {51.5*tp+1n} -0.00025 {51.5*tp+1.2n} 0.25
+ {52.5*tp+1n} 0.25 {52.5*tp+1.2n} -0.0001
+ {53.5*tp+1n} -0.0001 {53.5*tp+1.2n} -0.25
+ {54.5*tp+1n} -0.25 {54.5*tp+1.2n} -0.0001
+ {55.5*tp+1n} -0.0001 {55.5*tp+1.2n} 0.25
+ {56.5*tp+1n} 0.25 {56.5*tp+1.2n} 0
+ {57.5*tp+1n} 0 {57.5*tp+1.2n} -0.25
+ {58.5*tp+1n} -0.25 {58.5*tp+1.2n} 0
+ {59.5*tp+1n} 0 {59.5*tp+1.2n} 0.25
+ {60.5*tp+1n} 0.25 {60.5*tp+1.2n} 0.0001
+ {61.5*tp+1n} 0.0001 {61.5*tp+1.2n} -0.25
+ {62.5*tp+1n} -0.25 {62.5*tp+1.2n} 0.0001
+ {63.5*tp+1n} 0.0001 {63.5*tp+1.2n} 0.25
+ {64.5*tp+1n} 0.25 {64.5*tp+1.2n} 0.00025
+ {65.5*tp+1n} 0.00025 {65.5*tp+1.2n} -0.25
+ {66.5*tp+1n} -0.25 {66.5*tp+1.2n} 0.00025
+ {67.5*tp+1n} 0.00025 {67.5*tp+1.2n} 0.25
+ {68.5*tp+1n} 0.25 {68.5*tp+1.2n} 0.0005
+ {69.5*tp+1n} 0.0005 {69.5*tp+1.2n} -0.25
+ {70.5*tp+1n} -0.25 {70.5*tp+1.2n} 0.0005
+ {71.5*tp+1n} 0.0005 {71.5*tp+1.2n} 0.25
+ {72.5*tp+1n} 0.25 {72.5*tp+1.2n} 0.001
+ {73.5*tp+1n} 0.001 {73.5*tp+1.2n} -0.25
+ {74.5*tp+1n} -0.25 {74.5*tp+1.2n} 0.001
+ {75.5*tp+1n} 0.001 {75.5*tp+1.2n} 0.25
+ {76.5*tp+1n} 0.25 {76.5*tp+1.2n} 0.002
+ {77.5*tp+1n} 0.002 {77.5*tp+1.2n} -0.25
+ {78.5*tp+1n} -0.25 {78.5*tp+1.2n} 0.002
+ {79.5*tp+1n} 0.002 {79.5*tp+1.2n} 0.25
+ {80.5*tp+1n} 0.25 {80.5*tp+1.2n} 0.003
+ {81.5*tp+1n} 0.003 {81.5*tp+1.2n} -0.25
+ {82.5*tp+1n} -0.25 {82.5*tp+1.2n} 0.003
+ {83.5*tp+1n} 0.003 {83.5*tp+1.2n} 0.25
+ {84.5*tp+1n} 0.25 {84.5*tp+1.2n} 0.005
+ {85.5*tp+1n} 0.005 {85.5*tp+1.2n} -0.25
+ {86.5*tp+1n} -0.25 {86.5*tp+1.2n} 0.005
+ {87.5*tp+1n} 0.005 {87.5*tp+1.2n} 0.25
+ {88.5*tp+1n} 0.25 {88.5*tp+1.2n} 0.008
+ {89.5*tp+1n} 0.008 {89.5*tp+1.2n} -0.25
+ {90.5*tp+1n} -0.25 {90.5*tp+1.2n} 0.008
+ {91.5*tp+1n} 0.008 {91.5*tp+1.2n} 0.25
+ {92.5*tp+1n} 0.25 {92.5*tp+1.2n} 0.012
+ {93.5*tp+1n} 0.012 {93.5*tp+1.2n} -0.25
+ {94.5*tp+1n} -0.25 {94.5*tp+1.2n} 0.012)
vcm vcm_source 0 {vcm}
ep v2p_source vcm_source diff 0 0.5
en v2n_source vcm_source diff 0 -0.5

* second integrator output, 300 ohm and 1 pF per side
rv2p v2p_source v2p 300
rv2n v2n_source v2n 300
xcv2p v2p 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcv2n v2n 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

xcomp v2p v2n latch dout d_b vddd vssd quivra_comparator

* dac gating gates of both integrators and wire, estimated
cload_dout dout 0 30f
cload_d_b d_b 0 30f

.control
save clk v2p v2n dout d_b
let stop_time = 96.6*@vclk[pulse][6]
let max_step = @vmax_step[dc]
tran 10p $&stop_time 0 $&max_step
rusage traniter tranpoints trantime
set wr_singlescale
set wr_vecnames
wrdata comparator.txt v(clk) v(v2p) v(v2n) v(dout) v(d_b)
.endc

.end
