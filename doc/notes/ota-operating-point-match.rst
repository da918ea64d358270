Operating point of the loop benches
===================================

With both common-mode control nodes and the summing nodes held at their settled transient
values, the ac operating point of ota1_loop put the outputs at 1.58 V against 0.85 V in the
transient (build/run_ota/sim, run at 17:45). The held nodes matched within 0.5 mV, but the
first-stage output was 20 mV low. With the control nodes held the common-mode loops are open
at dc, and the output level moves by about 200 times any error in a held level, so a transient
that is not static to a few microvolts cannot be reproduced this way.

The bench now trims the three held levels (first-stage control, output control and one
summing node) with a secant search until the first-stage common mode, the output common mode
and the differential output of the operating point equal the transient's, and then prints the
largest difference over all compared nodes as op_match_mv.
