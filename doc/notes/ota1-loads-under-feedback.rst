First OTA's loads under feedback
================================

To halve the first OTA's cg2 spread over mismatch, its 26 fixed pfet-load units per side were
moved from vb1_pload onto cg2, so that all 56 were under the second stage's common-mode feedback.
The loop benches held every row at every corner and the spread fell from 6.4 to 3.6 mV
(doc/notes, cg2's spread over mismatch), but the fresh-clone CI run of commit 9fcdee3 read the
narrow mode's peak SNDR on the model 1 to 2.5 dB lower at every corner: 77.85 dB at tt and
75.91 dB at ff_hot, against 79.03 and 78.02 dB in the run of b0d05ad. Its low-level figures were
unchanged, and the loss grew above -7 dBFS, which is distortion.

Cause
-----

The integrator programme of the model bench gave the first integrator's half and full steps a
gain of 0.9993 and 0.9991 of the small step's at tt, where they had been 1.0001 and 1.0000. The
model takes that compression as a nonlinearity of large steps. Three variants of the model bench
at tt, each undoing one part of the change (build/run_lead/ab_B, ab_C and ab_D in the lead's work
tree), placed it in the loads alone:

============================================ =========== ================ ================
variant                                      sndr narrow step gain half   step gain full
============================================ =========== ================ ================
as in 9fcdee3 (CI run)                       77.85 dB    0.99928          0.99914
fixed loads back on vb1_pload                79.48 dB    1.00014          0.99998
load level back to twelve units              77.87 dB    0.99928          0.99914
second OTA as before its change              77.79 dB    0.99928          0.99914
============================================ =========== ================ ================

The mechanism inside the OTA was not traced. A likely one is that with every load on cg2 the
output common mode during a large step is held by cg2 alone, which then moves the whole load
current, so the output's drain conductance at the end of the step, and with it the OTA's gain at
large swings, follows cg2, where the fixed share on vb1_pload had held part of that current
steady.

Fix
---

The fixed share is back on vb1_pload. The first OTA's copy into the pfet-load diode now takes its
gates from o1p and o1n, eight units on each, as the second OTA's does, so the load level's
mismatch no longer reaches cg2, and the level-shift resistor is 32 um in place of 44 um to
centre cg2 with the copy on o1. With these the model bench at tt gives 79.31 dB in narrow mode
with step gains of 1.00019 and 1.00014 (build/run_lead/ab_E, with the 44 um resistor), and at
ff_hot 77.63 dB (build/run_lead/F_model_ff). cg2 lies within -6.7 to +6.8 mV over the corners and
modes (build/run_lead/F_corners) and within -8.3 to +5.7 mV over the mismatch samples, with a
spread of 3.94 mV (build/run_lead/G_mm).

The first integrator settles in 6.79 ns at tt, 8.55 ns at ss_cold, 7.42 ns at ss_hot and 8.01 ns
at ff_hot (build/run_lead/F_settle), against the specification's 9 ns.

The copy on o1 carries a little more current than on vb1_rep, which took the narrow mode to
3.008 mW at tt (build/run_lead/F_mod). The load level, which no longer bears on cg2, went from
eleven units to eight, and the narrow mode draws 2.997 mW (build/run_lead/G_mod).

A mode change at ss_cold and ff_hot in both directions leaves clear 349 ns or more after the
first integrator's common mode has recovered (build/run_lead/msG_*).
