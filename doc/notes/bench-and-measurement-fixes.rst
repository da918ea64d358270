Bench and measurement fixes
===========================

The sampler bench set its mode pin from the {mode} parameter, but the sampler rows run without
a mode, so a run at a corner alone stopped with "undefined parameter mode" (build/faulttest_f1,
first attempt). The sampler bench is a wide-mode bench, so the pin is now tied to vdd.

The mod_dc post script computed every figure in one step, so a start-up that never held its
common mode voided the mean error and the power as well (build/run_main/mod_dc_w). The start-up
time is now left unprinted in that case, with its reason in the log, and its row fails as not
measured while the other figures are still judged.

The first whole-modulator run at tt took 15 minutes in wide mode with a 0.2 ns maximum step
(build/run_main/mod_dc_w). A short run showed most of the time in device evaluation and matrix
factoring (build/run_main/speed). The deck now uses a 0.5 ns maximum step and the KLU solver,
and a tt run takes 6.4 minutes alone in either mode (mod_dc_clr1 and mod_dc_clr0).

The first circuit fault was aimed at function_typical. In the sign-off run of commit ae42ce4
it moved the bitstream mean by less than 1% of full scale, so that row did not catch it,
while the power at tt rose from 3.57 to 9.0 mW in wide mode. The fault entry is aimed at
power_wide, and the fresh-clone run of commit 3c778e9 caught it there.
