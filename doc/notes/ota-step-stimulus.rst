OTA step through a summing-node capacitor
=========================================

The first step bench for the first OTA put its step into the summing nodes through a 60 fF
bench capacitor from a 50 ohm source, with the switches held in ph1 at ss_cold in wide mode
(build/run_otastep/s1_ota1_ss_cold_m1). With 0.5 V a side the output settled to 9.0 mV
differential, but at the edge it first moved 44 mV the other way, and the amplifier's inputs took
that much too, far outside the input pair's linear range. At the edge Ci1 sees only the output's
load, so the summing nodes jump by the charge over Ci1 in series with that load, about five times
the final step.

With 10 fF and 0.3 V a side (build/run_otastep/s2_ota1_ss_cold_m1) the response was linear (1 mV
step, 4.9 mV at the inputs) but still ruled by that kick: the output swung to -5.3 times the step,
then to 3.7 times it, and rang at about 800 MHz. The overshoot relation has no answer there. A copy
of ota1_loop that also wrote its closed-loop response to the current it injects into the summing
nodes (build/run_otastep/diag_ota1_ss_cold_m1) gave the same waveform when transformed to time, so
the bench was right and the stimulus was the wrong one for the relation.

The step now enters in series with each amplifier input, where the loop bench injects its ac
voltage, 1 mV a side. The summing nodes float in both phases, so the capacitors still pass part of
that step straight to the output (an immediate jump of 0.4 to 0.6 of the step), but the peak
comes after the response has passed 90% and can be read.
