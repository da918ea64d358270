Second stages built from replica units
======================================

Every current ratio in the OTAs and their bias is now a count of one unit device at the length
of its diode, so no ratio depends on how the kit's model bins scale with width. The second stage
is the replica's own unit (nfet_01v8_lvt, 1.45/0.5 um, 10 uA in wide mode) with m, and the replica
and its copy into the pfet-load diode are four repeated units each.

With the pfet-load diode on the plain copy of the replica current and 55 load units against 55
second-stage units, cg2 of the first OTA sat 17.6 mV below vb1_pload at tt (build/run_ota/n2_tt),
so the output common mode was that much below vcm. The second stage works at a drain voltage of
vcm, its replica at its own gate voltage (0.67 V at tt), and the copy at the pfet diode's drain
(0.57 V at tt and 0.39 V at ss_cold). A DC check of the bias chain alone put the load units
2 to 9% short of the second-stage units over the corners (build/run_ota/mtest, chain.sp), and a
count of load units fitted at tt left -12.6 to +3.7 mV in the first OTA and -25.6 to +13.2 mV in
the second (build/run_ota/e1).

The pfet-load diode's gate now sits a resistor drop (res_high_po_0p69, l = 88 um, about 0.42 V)
below its drain. The copy's drain and the diode's drain-source voltage then sit near the second
stage's own, and the load units carry 0.97 to 1.02 of a second-stage unit over the corners
(build/run_ota/mtest, bias.sp). The resistor's current comes from two first-stage load units,
so it follows mode, and five diode units carry the copy and that current. The second OTA has 13
load units for 13 second-stage units, all under feedback, with a 145 um resistor. The first OTA
has 56 for 55, 30 of them under feedback, which centres cg2 within -10.0 to +9.0 mV over the
corners and modes (build/run_ota/e6). The second OTA's cg2 sits within -9.6 to +7.2 mV
(build/run_ota/e7).

The kit scales each device's threshold mismatch by the square root of its area times its mult
parameter, not by m. A stage of 55 units with m alone therefore drew the mismatch of one unit,
about 10% of its current in a five-seed check (build/run_ota/mtest, tm.sp), and the first
mismatch run of the loop benches read cg2 37.5 mV from vb1_pload in one sample. Every device
with m now carries mult of the same value, which gives it the mismatch of its whole area
(1.7% in the same check).

The first mismatch run with mult (build/run_ota/mismatch_e5) put the first OTA's second-stage
current at 0.83 to 1.42 of nominal and cg2 up to 55 mV from vb1_pload. A current error in the
first-stage loads moves the first stage's output by that error over the share of the loads under
feedback (40% then), and the second stage follows the output, and the load diodes were two units
each. Every first-stage load is now under feedback and the load diodes and their mirrors are
four units, and the same samples give 0.88 to 1.16 in the first OTA (build/run_ota/mismatch).
