Summing-node common mode during clear
=====================================

In the first whole-modulator run at tt in wide mode (build/run_main/mod_dc_w) both outputs of
the first integrator sat at the 1.8 V rail for the whole of clear, and came to the output
common mode only about 0.2 us after clear was released. Clear shorted the two summing nodes
to each other and opened the transfer switches, so nothing set their common mode. They kept
whatever the supply ramp had coupled onto them through Ci1, and the first OTA's input pair
worked far from vcmi.

Each clear switch now ties its summing node to vcmi instead. The two nodes are still shorted
to each other through vcmi, the transfer switches stay open and each OTA keeps its
integrating feedback, so the arrangement of clear is otherwise unchanged. The same change is
made in the second integrator.

With the change, the first integrator's output common mode is 0.85 V in wide mode and 0.90 V
in narrow mode at the first clock after clear (build/run_main/mod_dc_clr1 and mod_dc_clr0, tt),
the same values it holds for the rest of the run.
