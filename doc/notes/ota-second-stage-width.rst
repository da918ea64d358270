Second-stage width and the output common mode
=============================================

With the second stages sized as 55 and 13 times their 1.45 um replica, the whole-modulator runs
at tt held the second integrator's outputs at 0.79 to 0.81 V and the first integrator's at
0.86 V in wide mode, outside the 50 mV band that the start-up figure asks for (runs
build/run_main/mod_dc_ota1 and mod_dc_ota0). Larger common-mode feedback capacitors and
balanced transmission gates moved the level by less than 5 mV (build/run_main/capA and tgB),
so switch charge was not the cause.

A DC operating point of the second-stage devices at their bias levels (build/run_main/dc)
showed the cause. A 19 um nfet_01v8_lvt at the replica's gate voltage carries 178 uA where
13 replicas of 1.45 um would carry 137 uA, because the two widths fall in different model bins.
The pfet loads carry 129 uA at their bias, so the switched-capacitor feedback, which is a level
shift and not an integrator, moved the output common mode down until the currents balanced.
Fingering the wide device to the replica's finger width (nf = 13) still gave 165 uA.

The second-stage widths are now set from simulation against the pfet loads: 13.8 um in the
second OTA and 70 um in the first, whose level in the loop also depends on its large-signal
operation. A replica in the same bin as the second stage would track the corners better and is
left for the corner work.

The fitted widths are gone. Each second stage is now a count of the replica's unit, as described
in Second stages built from replica units.
