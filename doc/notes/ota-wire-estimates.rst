OTA wire estimates and the first OTA's compensation
===================================================

The OTA floorplans first put about 31 fF of wire on each of the first OTA's first-stage outputs,
4 fF between them, 38 fF on each output and 20 fF of Miller-capacitor bottom plate on each of zp
and zn, against the 10 fF per first-stage output that the schematic carried. With these loads
and the compensation of that time (0.8 pF per side, drawn as eight 7 x 7 um MIM units, and a
res_high_po_0p69 of l = 0.5 um), the loop bench gave 56.3 degrees at ff_hot in narrow mode
(against 57.9 without the loads) and 58.1 at ss_cold in wide mode (build/run_r28/var, runs
a8_ff_hot_m0 and a8_ss_cold_m1). In narrow mode the second stage runs at half current, so its
output pole sits lowest against the crossover and the added capacitance costs most there.

A sweep on copies of the tree with the estimates in (build/run_r28/var, ph1 margins in degrees,
crossovers in MHz) showed that the two corners pull the nulling resistor in opposite directions.
A lower resistor keeps the loop gain from flattening near crossover at ss_cold in wide mode, and
a larger capacitor raises the margin at ff_hot in narrow mode.

=========== =========== ================ ==================== ==================
Run         Cc units    Rz               ss_cold, wide        ff_hot, narrow
=========== =========== ================ ==================== ==================
a8          8           0p69, l = 0.5    58.1 (521)           56.3 (141)
a9          9           0p69, l = 0.5    59.6 (527)           60.9 (130)
a10         10          0p69, l = 0.5    60.6 (532)           64.9 (120)
c8          8           0p69, l = 0.8    41.1 (614)           58.9 (145)
b8          8           0p69, l = 0.3    71.3 (420)           54.4 (138)
d10         10          0p69, l = 0.4    69.9 (475)           63.8 (119)
e10         10          0p69, l = 0.3    79.6 (403)           62.7 (118)
g10         10          1p41, l = 1.2    87.2 (280)           59.8 (116)
f10         10          1p41, l = 1.45   86.1 (329)           61.2 (117)
h10         10          1p41, l = 1.8    74.2 (446)           63.2 (119)
=========== =========== ================ ==================== ==================

The kit's device generator does not draw res_high_po_0p69 shorter than 0.5 um, so the lower
values of the sweep cannot be built from it. The nulling resistors are now res_high_po_1p41 of
l = 1.8 um (about 690 ohm at tt, against 760 ohm for the narrow resistor at its minimum length)
and the Miller capacitors ten 7 x 7 um units a side, about 1.03 pF. The sweep runs carried the
estimates of that time within 2 fF.

The first integrator's settling (int1_settle, wide mode) follows the resistor as the margins do:
a longer resistor slows it at ss_cold and speeds it at ff_hot. It was 7.57 ns at ss_cold and
8.52 ns at ff_hot before the change (build/run_r28, base_ota2_ss_cold_settle and
base_ff_hot_st_settle). With ten units it is 7.87 and 8.42 ns with l = 1.45 um
(build/run_r28/var, f10_ss_cold_m- and r145_ff_hot), 8.32 ns at ss_cold with l = 1.6 um
(r16_ss_cold_m-), and 8.60 and 6.78 ns with l = 1.8 um (build/run_r28, fin_settle_ss_cold and
fin_settle_ff_hot). The longest of the three was kept for its margin at ff_hot in narrow mode,
where the design review's R28 found the least margin.

At ss_cold in wide mode the loop gain in ph1 still reaches -180 degrees near 1.1 GHz. A copy of
ota1_loop that also prints the gain there (build/run_r28/var, gm0_ss_cold_m1 and
gmfin_ss_cold_m1, not part of the repository) gives a gain margin of 7.0 dB before the change
and 8.1 dB after it. The -180 degree point is set by higher poles that Cc and Rz hardly move
(1.095 GHz before and after), so the gain margin improves by 1.1 dB only, while the crossover
falls from 543 to 446 MHz. The step bench at that corner and mode now shows no overshoot above
its floor (pm_step_deg at least 75.4, build/run_r28/fin_step_ss_cold_m1), against 0.03% and 74.6
degrees before.

The first-stage loads then became long narrow units (nfet 0.5/2 um), which lengthen the loads'
rows and raise the floorplan's estimate to 37 fF on each first-stage output and 6 fF between
them. With those loads and estimates the first integrator settles in 8.82 ns at ss_cold and 6.96
ns at ff_hot (build/run_r28, p24_settle_ss_cold and p24_settle_ff_hot), so the ss_cold figure is
0.18 ns inside the specification's 9 ns. A shorter resistor (l = 1.45 to 1.6 um) gave 0.3 to 0.7
ns more there before the loads changed, at the cost of 1 to 2 degrees at ff_hot in narrow mode,
and has not been run with the new loads.

The long narrow loads were later withdrawn (doc/notes, first OTA low-gm loads withdrawn). With
the 1.5/1 um loads, the replica units inside the OTAs and this compensation, the first integrator
settles in 8.61 ns at ss_cold and 7.91 ns at ss_hot (build/var/ms_loads/settle in the lead's work
tree). The schematic keeps the estimates that were simulated, which exceed the floorplan with
the shorter load rows.
