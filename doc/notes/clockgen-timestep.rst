Clock generator bench stopping in narrow mode
=============================================

In narrow mode the clockgen bench stopped with "timestep too small" at 371.09 ns, the
falling clk at 9.5 periods, with 6.25e-24 s as the last step (build/run_comp/clk_repro).
The node that ngspice named depended on what the deck saved: xclockgen.q2t_b in the
signoff run, vclear#branch when every node was saved. Every node had settled at that time,
so the node named is only where Newton iteration gave up on a step of a few ulps.

The cause is in the deck. ``tran 5p`` with no maximum step makes 5 ps the largest step,
and the circuit is quiet between edges, so after each breakpoint the run takes steps of
0.5, 1, 2 and 4 ps and then exactly 5 ps. The old clear source ended its release edge at
9.3 periods plus 100 ps. In narrow mode the falling clk comes 0.2 periods minus 100 ps
later, which is 7.5 ps plus exactly 1541 steps of 5 ps. The summed steps reach the clock
breakpoint only to within rounding, and the step that ngspice then tried was a few ulps
long and did not converge. The record of the failing run shows steps of exactly 5 ps
ending on 371.09375 ns. The same edge ended 1 ps later (1.01e-10 instead of 1e-10) runs to the end, and so does a
release at 9.1 periods, or no clear at all (build/run_comp/dbg). Wide mode has no such whole
number of steps, which is why it ran. The assertion at 5.3 periods has the same spacing in
narrow mode and passed only because its rounding happened to land on the breakpoint.

A smaller maximum step only moves the grid. The deck now asserts clear at 5.25 periods and
releases it at 9.25 periods. With the step pattern above, the spacing from every bench edge
to the next breakpoint then ends about 2 ps away from a whole number of 5 ps steps in both
modes, where the old edges ended exactly on one in narrow mode (at 5.3 and 9.3 periods).
The measurement windows and the circuit were not changed. Moving clear exactly onto the
falling clk edges looked cleaner, because the breakpoints of the two sources should merge,
but the comparator bench stopped in the same way with its input edges on clock edges
(build/run_comp/cmp_tt3, at 88.5 periods), so coincident edges are avoided as well.

After the fix the bench runs to the end:

======== ===== ====== ============= ============= ============== =======
corner   mode  gap_ns ph1d_delay_ns ph2d_delay_ns delayed_gap_ns edge_ns
======== ===== ====== ============= ============= ============== =======
tt       0     0.561  0.270         0.317         0.291          0.178
tt       1     0.561  0.270         0.317         0.291          0.178
ss_cold  0     0.724  0.341         0.398         0.383          0.217
ff_hot   0     0.461  0.224         0.266         0.237          0.177
======== ===== ====== ============= ============= ============== =======

The runs are in build/run_comp/clk_fix_tt_mode0, clk_fix_tt_mode1, clk_fix_ss_cold_mode0
and clk_fix_ff_hot_mode0. A deck that drives the clock generator should place the edges of
its other sources (clear, reset, inputs) neither on a clock edge nor an exact number of
maximum steps before one. When the tran line gives no maximum, ngspice takes the smaller
of the tran step and a fiftieth of the span.
