First integrator settling bench start
=====================================

Measured against the settled step from a long ph2, the first cut of int1_settle at tt (run
build/run_main/settle_tt) left the full step 3.99% short of its settled value at the end of
ph2, with a tail of about 30 ns. A second run with the internal nodes saved
(build/run_main/dbg) showed that the tail was the bench's start, not the amplifier. The deck
began from an operating point with the supplies up. The switched-capacitor CMFB nodes have
no DC path, so that operating point put both outputs of the first OTA at the 1.8 V rail.
Their fall to the output common mode during clear dragged the summing nodes, and vcmi with
them, down to about 0 V through Ci1. vcmi then recovered at the 8 uA of its diode, slower
than any clock-rate time constant, and the step was taken on that recovery.

The same run showed v1 rising by 10.7 mV every clock with a balanced input. The bench drove
both integrators' DACs with a fixed decision, so the second integrator ran open loop and
clipped at -1.77 V, and the wide-mode resonator returned g times that clipped v2 into the
first integrator on every ph2.

The deck now ramps the supplies, references and input over 200 ns, as mod_dc does, holds
clear for 19 clocks and takes the step 11 clocks after release. The second integrator takes
its decision from the comparator, so it runs in a first-order loop of its own around v1 and
v2 stays near zero. At tt the full step then settles in 6.0 ns and the half step in 7.2 ns
against their settled values (build/run_main/settle_tt3, with the other blocks as they stood
in the work tree during that run).
