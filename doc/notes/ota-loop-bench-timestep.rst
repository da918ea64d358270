Loop bench transients stopping
==============================

With a 10 ps maximum step, ota2_loop had not finished after 30 minutes at tt in wide mode
(build/run_main/ota2_tt_m1), and ota1_loop took 11 minutes. The transient moved about 1 ns of
simulated time a second. A 50 ps step brought the whole transient of 40 clocks to about a minute.

ota1_loop then stopped with "timestep too small" in narrow mode in the first picoseconds. The
resonator phases were pulse sources whose two levels are equal in narrow mode. A deck with
plain levels there ran, but a conditional netlist (.if) broke the kit's parameters, so the
resonator phases are now behavioural bench sources scaled by mode from the main phases. In wide
mode the run still stopped at 2.5 ps. A 100 kohm resistor in series with each 1 GH hold, in
place of 10 kohm, let it run, and so did a smaller gmin. The resistor was kept, because it
carries no current at the operating point and sits behind the inductor in the ac runs.

In narrow mode the run then stopped at 1.07 us, on a clock edge, with a 50 ps step. Every edge
and gap of the bench's phases is a whole number of 50 ps steps, which is the pattern that
stopped the clock generator's bench (clockgen-timestep). A 47 ps step ran at tt in both modes
for both benches (build/run_main/ota1_loop_u0 to ota2_loop_u1).

In the sign-off run of commit ae42ce4 the same stop came back in two of sixteen runs: ota1_loop
at ff_hot in narrow mode (15 ps) and ota2_loop at ss_hot in narrow mode (0.96 us, on ph1).
Those rows have no value there and stay on the pending list. The cause in ngspice is not known.

The holds were the cause. With the first cut of the unit-built OTAs, ota1_loop stopped at 2.6 fs
in both modes at tt (build/run_ota/u1_tt), and with 1 Tohm in series with each hold during the
transient it still stopped at 55.7 ns (build/run_ota/n1_tt). The same deck with the four holds
removed ran to the end (build/run_ota/t2, noholds.sp). A 1 GH inductor gives a companion
resistance of about 1e20 ohm at the transient's steps, whatever is in series with it.

Each hold inductor now has 1 ohm across it and reaches its node through 1 Tohm during the clocked
transient, so it carries no current and both of its ends are driven. After the transient the
control block sets the parallel resistor to 1e15 ohm and the series resistor to 100 kohm (1 ohm
for vcmi), and the op and ac runs see the plain hold. Both loop benches then ran at every corner
in both modes (build/run_ota/c1_* and later runs).
