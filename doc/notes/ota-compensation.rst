OTA compensation at the corners
===============================

With the unit-built second stage the first OTA's loop in ph1 at ss_cold in wide mode crossed at
631 MHz with 40.7 degrees of margin (build/run_ota/c1_ota1_loop_ss_cold), against 59 degrees at
378 MHz at ss_hot. The weak-inversion input pair gains transconductance as it cools, and the
nulling resistor (res_high_po_0p69, l = 1 um) placed the left-half-plane zero so low that the
loop gain flattened above it and the crossover moved out to the output pole.

A sweep on copies of that run's deck (build/run_ota/sw) showed that a larger Miller capacitor
raised the crossover with this resistor, and that a longer resistor made the margin worse
(17 degrees at l = 2 um). With l = 0.5 um and the same 20 x 20 um capacitor the margin at
ss_cold is 66.5 degrees at 472 MHz, and the ph2 crossover at ss_hot is 168 MHz against the
140 MHz that settling needs. Slew is unchanged, because the capacitor is unchanged.

The later vcmi generator lowers vcmi at ss_cold, and the first OTA's margin there is now 58.7
degrees at 543 MHz, with 172 MHz of ph2 crossover at ss_hot (build/run_ota/e6).

The second OTA's loop in ph1 at ff_hot had 55.8 degrees (build/run_ota/e4). Its nulling resistor
sits below the point where the gain flattens, and a sweep on copies of that run's deck
(build/run_ota/sw, f* and h* runs) gave 62.2 degrees with the resistor at l = 4.5 um and the
capacitor at 9.5 x 9.5 um, with 122 MHz of ph2 crossover at ss_hot. The loop benches give 61.7
degrees there with the final bias (build/run_ota/e7).
