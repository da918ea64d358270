Comparator bench edges on clock edges
=====================================

A version of the comparator bench moved its input and clear sources exactly on the falling
clk edges (same start time and the same 100 ps edge as the clock), so that their
breakpoints would merge with the clock's. It stopped with "timestep too small" at
1.97555 us, the end of the falling edge at 88.5 periods, after 84 such edges had passed
(build/run_comp/cmp_tt3). The pulse source computes its breakpoints from the period while
the PWL source takes them from its own expressions. At that edge the two most likely differed
by a few ulps without being merged.

The inputs now move 1 ns after the falling clk with a 200 ps edge and clear is released at
3.3 periods. No bench edge then lies on a clock edge or an exact number of 10 ps steps
(the maximum step of ``tran 10p``) before one, and the bench runs to the end.
