Comparator delay
================

The first cut of the comparator, with 0.5/1.5 um inverters into the SR latch and 1/3 um
NOR gates, gave delay_max_ns = 1.47 at tt (build/run_comp/cmp_first). Of that, 0.94 ns
passes from the rising clk to the latch edge inside the clock generator, because latch
rises with ph1 after the non-overlap gap. The StrongARM stage took 0.17 ns at 1 mV, and the
SR latch and drivers the rest, with d_b 0.12 ns behind dout.

Doubling the inverters into the SR latch and the NOR gates brought delay_max_ns to
1.45 (build/run_comp/cmp_tt2). A 6 um tail with 3 um cross-coupled nfets gained another
10 ps only, and at 1 mV the losing output then fell through vdd/2 before the latch
separated the outputs, which can pulse both set and reset (build/run_comp/dbg). It was
not kept.

The clock generator's latch edge slows by about 1.27 times at ss_cold (latch_after_ph2_ns
0.81 against 0.64 at tt), so most of the 2 ns budget at ss_cold goes to that edge.
