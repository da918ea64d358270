.subckt quivra_clockgen clk clear_n mode ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph2t ph2t_b clr clr_b gph1 gph1_b gph2 gph2_b gdis gdis_b latch vddd vssd

* clock input
xn_clk_b clk_b clk vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ one gate load on the bench clock
xp_clk_b clk_b clk vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ pfet about 3x for equal edges
xn_clk_buf clk_buf clk_b vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives one nor input
xp_clk_buf clk_buf clk_b vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ pfet about 3x for equal edges

* non-overlap core
* each nor waits for the other side's delayed phase at its output pin, so ph1d is off before ph2 rises and ph2d before ph1
xn_n1a n1 clk_b vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ drives the phase 1 predrivers and delay line
xn_n1b n1 ph2d vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as the other input
xp_n1a n1_mid clk_b vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ series pfets, twice the inverter width
xp_n1b n1 ph2d n1_mid vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ as the other input
xn_n2a n2 clk_buf vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ drives the phase 2 predrivers and delay line
xn_n2b n2 ph1d vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as the other input
xp_n2a n2_mid clk_buf vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ series pfets, twice the inverter width
xp_n2b n2 ph1d n2_mid vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ as the other input

* ph1 and ph1_b
* every output driver takes its pfet and nfet gates from two nets of its predriver, joined by a weak
* transmission gate, so the device that takes over is on before the other turns off. with one gate
* net the released channel charge lifted the phase lines 25 to 45 mv past the rails at each edge.
* gates further on follow the same split, nfet gates on the ngate net and pfet gates on the other,
* so each edge is passed on from the net that moves first and the complements keep their timing.
xn_n1_b n1_b n1 vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ pulls the pfet gates down at once
xp_n1_b n1_b_ngate n1 vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 $ lifts the nfet gates at once
xn_n1_b_link n1_b_ngate vddd n1_b vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, so the pfet gate barely moves until the nfet is on
xp_n1_b_link n1_b_ngate vssd n1_b vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ sets how long the pfet stays on after the nfet gate rises
xn_n1_buf n1_buf n1_b_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 nf=1 $ predriver for the complement
xp_n1_buf n1_buf_ngate n1_b vddd vddd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 nf=1 $ narrow, so the complement falls about 0.1 ns after its phase rises as with one gate net
xn_n1_buf_link n1_buf_ngate vddd n1_buf vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as the n1_b link
xp_n1_buf_link n1_buf_ngate vssd n1_buf vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ as the n1_b link
xn_ph1 ph1 n1_b_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ wider than its pfet alone needs, since it first overcomes the pfet that is still on
xp_ph1 ph1 n1_b vddd vddd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 $ pfet about 3x for equal edges
xn_ph1_b ph1_b n1_buf_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 300 fF under 250 ps at ss_cold
xp_ph1_b ph1_b n1_buf vddd vddd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 $ pfet about 3x for equal edges

* ph1d falling-edge delay
xn_n1_delay1 n1_delay1 n1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long channel sets the ph1d delay
xp_n1_delay1 n1_delay1 n1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.28 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ long channel sets the ph1d delay
xn_n1_delay2 n1_delay2 n1_delay1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long channel sets the ph1d delay
xp_n1_delay2 n1_delay2 n1_delay1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.28 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ long channel sets the ph1d delay
xn_q1da q1d n1 vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ rises with n1, falls after the delay line
xn_q1db q1d n1_delay2 vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as the other input
xp_q1da q1d_mid n1 vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ series pfets, twice the inverter width
xp_q1db q1d_ngate n1_delay2 q1d_mid vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ as the other input
xn_q1d_link q1d_ngate vddd q1d vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as the n1_b link
xp_q1d_link q1d_ngate vssd q1d vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ as the n1_b link
xn_ph1d ph1d q1d_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ wider than its pfet alone needs, since it first overcomes the pfet that is still on
xp_ph1d ph1d q1d vddd vddd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 $ pfet about 3x for equal edges
xn_q1d_b q1d_b q1d_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 nf=1 $ predriver for the complement
xp_q1d_b q1d_b_ngate q1d vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ narrower still, so ph1d_b lets go of the boosted gate only after the boost has begun
xn_q1d_b_link q1d_b_ngate vddd q1d_b vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as the n1_b link
xp_q1d_b_link q1d_b_ngate vssd q1d_b vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ as the n1_b link
xn_ph1d_b ph1d_b q1d_b_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 300 fF under 250 ps at ss_cold
xp_ph1d_b ph1d_b q1d_b vddd vddd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 $ pfet about 3x for equal edges

* ph2 and ph2_b
xn_n2_b n2_b n2 vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as n1_b
xp_n2_b n2_b_ngate n2 vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 $ as n1_b
xn_n2_b_link n2_b_ngate vddd n2_b vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as the n1_b link
xp_n2_b_link n2_b_ngate vssd n2_b vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ as the n1_b link
xn_n2_buf n2_buf n2_b_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 nf=1 $ predriver for the complement
xp_n2_buf n2_buf_ngate n2_b vddd vddd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 nf=1 $ narrow, so the complement falls about 0.1 ns after its phase rises as with one gate net
xn_n2_buf_link n2_buf_ngate vddd n2_buf vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as the n1_b link
xp_n2_buf_link n2_buf_ngate vssd n2_buf vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ as the n1_b link
xn_ph2 ph2 n2_b_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ 200 fF under 250 ps at ss_cold
xp_ph2 ph2 n2_b vddd vddd sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58 nf=1 $ pfet about 3x for equal edges
xn_ph2_b ph2_b n2_buf_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ 200 fF under 250 ps at ss_cold
xp_ph2_b ph2_b n2_buf vddd vddd sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58 nf=1 $ pfet about 3x for equal edges

* ph2d falling-edge delay
xn_n2_delay1 n2_delay1 n2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long channel sets the ph2d delay
xp_n2_delay1 n2_delay1 n2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.28 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ long channel sets the ph2d delay
xn_n2_delay2 n2_delay2 n2_delay1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long channel sets the ph2d delay
xp_n2_delay2 n2_delay2 n2_delay1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.28 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ long channel sets the ph2d delay
xn_q2da q2d n2 vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ rises with n2, falls after the delay line
xn_q2db q2d n2_delay2 vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as the other input
xp_q2da q2d_mid n2 vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ series pfets, twice the inverter width
xp_q2db q2d_ngate n2_delay2 q2d_mid vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ as the other input
xn_q2d_link q2d_ngate vddd q2d vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as the n1_b link
xp_q2d_link q2d_ngate vssd q2d vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ as the n1_b link
xn_ph2d ph2d q2d_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ wider than its pfet alone needs, since it first overcomes the pfet that is still on
xp_ph2d ph2d q2d vddd vddd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 $ pfet about 3x for equal edges
xn_q2d_b q2d_b q2d_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 nf=1 $ predriver for the complement
xp_q2d_b q2d_b_ngate q2d vddd vddd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 nf=1 $ narrow, so the complement falls about 0.1 ns after its phase rises as with one gate net
xn_q2d_b_link q2d_b_ngate vddd q2d_b vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as the n1_b link
xp_q2d_b_link q2d_b_ngate vssd q2d_b vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ as the n1_b link
xn_ph2d_b ph2d_b q2d_b_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 300 fF under 250 ps at ss_cold
xp_ph2d_b ph2d_b q2d_b vddd vddd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 $ pfet about 3x for equal edges

* latch
xn_latch latch n1_b_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ 100 fF comparator clock
xp_latch latch n1_b vddd vddd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 nf=1 $ pfet about 3x for equal edges

* clear
xn_clear clear clear_n vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives clr_b, the enable gate and the buffer
xp_clear clear_ngate clear_n vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ pfet about 3x for equal edges
xn_clear_link clear_ngate vddd clear vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as the n1_b link
xp_clear_link clear_ngate vssd clear vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ as the n1_b link
xn_clear_n_buf clear_n_buf clear_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives clr and the ph2t gate
xp_clear_n_buf clear_n_buf_ngate clear vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ pfet about 3x for equal edges
xn_clear_n_buf_link clear_n_buf_ngate vddd clear_n_buf vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as the n1_b link
xp_clear_n_buf_link clear_n_buf_ngate vssd clear_n_buf vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ as the n1_b link
xn_clr clr clear_n_buf_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ 200 fF under 250 ps at ss_cold
xp_clr clr clear_n_buf vddd vddd sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58 nf=1 $ pfet about 3x for equal edges
xn_clr_b clr_b clear_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ 200 fF under 250 ps at ss_cold
xp_clr_b clr_b clear vddd vddd sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58 nf=1 $ pfet about 3x for equal edges

* ph2t gated by clear
xn_q2ta q2t n2 q2t_mid vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ series nfets, twice the inverter width
xn_q2tb q2t_mid clear_n_buf_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as the other input
xp_q2ta q2t_ngate n2 vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ same delay from n2 as the ph2 predriver
xp_q2tb q2t_ngate clear_n_buf vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as the other input
xn_q2t_link q2t_ngate vddd q2t vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as the n1_b link
xp_q2t_link q2t_ngate vssd q2t vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ as the n1_b link
xn_ph2t ph2t q2t_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 nf=1 $ wider than its pfet alone needs, since it first overcomes the pfet that is still on
xp_ph2t ph2t q2t vddd vddd sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58 nf=1 $ pfet about 3x for equal edges
xn_q2t_b q2t_b q2t_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ predriver for the complement
xp_q2t_b q2t_b_ngate q2t vddd vddd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38 nf=1 $ narrow, so the complement falls about 0.1 ns after its phase rises as with one gate net
xn_q2t_b_link q2t_b_ngate vddd q2t_b vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as the n1_b link
xp_q2t_b_link q2t_b_ngate vssd q2t_b vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ as the n1_b link
xn_ph2t_b ph2t_b q2t_b_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ 200 fF under 250 ps at ss_cold
xp_ph2t_b ph2t_b q2t_b vddd vddd sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58 nf=1 $ pfet about 3x for equal edges

* resonator enable
xn_mode_b mode_b mode vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ static input
xp_mode_b mode_b mode vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ pfet about 3x for equal edges
xn_enablea enable mode_b vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ pulls the pfet gate net enable
xn_enableb enable clear_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as the other input
xp_enablea enable_mid mode_b vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ series pfets lift enable_ngate
xp_enableb enable_ngate clear enable_mid vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as the other input
xn_enable_link enable_ngate vddd enable vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long and narrow, so the lagging net moves only after the line has turned
xp_enable_link enable_ngate vssd enable vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as the nfet of the link
xn_enable_b enable_b enable_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ pfet gates of the resonator nors and gdis_b
xp_enable_b enable_b_ngate enable vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ nfet gates of the resonator nors and gdis_b
xn_enable_b_link enable_b_ngate vddd enable_b vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as the n1_b link, since enable_b carries 20 um of pfet gate and lags enough
xp_enable_b_link enable_b_ngate vssd enable_b vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ as the n1_b link
xn_gdis gdis enable_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 30 fF switch gates
xp_gdis gdis enable vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ pfet about 3x for equal edges
xn_gdis_b gdis_b enable_b_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 30 fF switch gates
xp_gdis_b gdis_b enable_b vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ pfet about 3x for equal edges

* resonator phases
* the resonator drivers use the same split drive as the phases. each nor gate takes its nfet gates
* from the ngate nets of ph1 or ph2t and of enable_b, and a second nor of its own feeds the
* complement, because an inverter on gph1 or gph2 has only one gate net. with single gate nets the
* lines rose 30 to 80 mv past vddd at the clear edges and at each falling complement edge
xn_gph1a gph1 n1_b_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 nf=1 $ 30 fF switch gates. with the gph1_b nor 2 um on n1_b_ngate, the load the phase timing assumes
xn_gph1b gph1 enable_b_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 nf=1 $ as the other input
xp_gph1a gph1_mid n1_b vddd vddd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 nf=1 $ with the gph1_b nor 8 um on n1_b, the load the phase timing assumes
xp_gph1b gph1 enable_b gph1_mid vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ no wider, its channel forms from gph1 when gph1_mid snaps up and dips the line
xn_gph1_drivea gph1_drive n1_b_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ second nor, so the complement gets its own split gate nets
xn_gph1_driveb gph1_drive enable_b_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ as the other input
xp_gph1_drivea gph1_drive_mid n1_b vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ series pfets lift gph1_drive_ngate
xp_gph1_driveb gph1_drive_ngate enable_b gph1_drive_mid vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ as the other input
xn_gph1_drive_link gph1_drive_ngate vddd gph1_drive vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long, since gph1_drive carries a single 5 um gate and would follow at once
xp_gph1_drive_link gph1_drive_ngate vssd gph1_drive vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as the nfet of the link
xn_gph1_b gph1_b gph1_drive_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 nf=1 $ 30 fF switch gates, wide so the overlap of the two devices stays short
xp_gph1_b gph1_b gph1_drive vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ about 3x, and first overcomes the nfet that is still on
xn_gph2a gph2 q2t_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 nf=1 $ 30 fF switch gates. with the gph2_b nor 2 um on q2t_ngate, the load the phase timing assumes
xn_gph2b gph2 enable_b_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 nf=1 $ as the other input
xp_gph2a gph2_mid q2t vddd vddd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 nf=1 $ with the gph2_b nor 8 um on q2t, the load the phase timing assumes
xp_gph2b gph2 enable_b gph2_mid vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ no wider, its channel forms from gph2 when gph2_mid snaps up and dips the line
xn_gph2_drivea gph2_drive q2t_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ second nor, so the complement gets its own split gate nets
xn_gph2_driveb gph2_drive enable_b_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ as the other input
xp_gph2_drivea gph2_drive_mid q2t vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ series pfets lift gph2_drive_ngate
xp_gph2_driveb gph2_drive_ngate enable_b gph2_drive_mid vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ as the other input
xn_gph2_drive_link gph2_drive_ngate vddd gph2_drive vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ long, since gph2_drive carries a single 5 um gate and would follow at once
xp_gph2_drive_link gph2_drive_ngate vssd gph2_drive vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as the nfet of the link
xn_gph2_b gph2_b gph2_drive_ngate vssd vssd sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 nf=1 $ 30 fF switch gates, wide so the overlap of the two devices stays short
xp_gph2_b gph2_b gph2_drive vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ about 3x, and first overcomes the nfet that is still on

* wire load estimates
cwire_ph1 ph1 vssd 20f $ wire load estimate
cwire_ph1_b ph1_b vssd 20f $ wire load estimate
cwire_ph1d ph1d vssd 20f $ wire load estimate
cwire_ph1d_b ph1d_b vssd 20f $ wire load estimate
cwire_ph2 ph2 vssd 20f $ wire load estimate
cwire_ph2_b ph2_b vssd 20f $ wire load estimate
cwire_ph2d ph2d vssd 20f $ wire load estimate
cwire_ph2d_b ph2d_b vssd 20f $ wire load estimate
cwire_ph2t ph2t vssd 20f $ wire load estimate
cwire_ph2t_b ph2t_b vssd 20f $ wire load estimate
cwire_clr clr vssd 20f $ wire load estimate
cwire_clr_b clr_b vssd 20f $ wire load estimate
cwire_latch latch vssd 20f $ wire load estimate
cwire_gph1 gph1 vssd 5f $ wire load estimate
cwire_gph1_b gph1_b vssd 5f $ wire load estimate
cwire_gph2 gph2 vssd 5f $ wire load estimate
cwire_gph2_b gph2_b vssd 5f $ wire load estimate
cwire_gdis gdis vssd 5f $ wire load estimate
cwire_gdis_b gdis_b vssd 5f $ wire load estimate
.ends
