Second-stage control offset over mismatch, loads and copy
=========================================================

After the parallel units became kit devices with mult, the mismatch run of both loop benches
(eight fixed-seed samples at tt in both modes) put cg2 outside its 10 mV band from vb_pload in one
run of 32, at -13.8 mV in the first OTA in narrow mode, with a spread of 6.4 mV in the first OTA
and 5.2 mV in the second (standard deviation over each OTA's 16 runs, build/run_mm/base_mm).

Two causes were found.

- In the first OTA only 30 of the 56 pfet-load units were under common-mode feedback, and the
  other 26 sat on vb1_pload. Any error between the second stage's current and the copy's had to
  be taken up by the 30 units alone, so cg2 moved about 56/30 times as far as it would with every
  unit on cg2.
- In the second OTA the load level accounted for most of the spread. Its mismatch moves cg1 from
  vb2_load, the first-stage feedback holds o1 off vb2_rep by that amount, and the second stage's
  current moves while the copy on vb2_rep does not. Over the eight samples cg2 moved by about
  2 mV for each mV of cg1 offset, and cg1 spread by 2.1 mV.

The first OTA's pfet loads were first moved all onto cg2 (the 26 units of xpfp and xpfn from
vb1_pload, so the draws stayed in the same order). On the same samples the spread fell from 6.4 to
3.6 mV, and the worst sample from -13.8 to -8.0 mV, and the nominal offset over the corners and
modes from -8.9 to +7.4 mV (build/run_mm/base_corners) to -5.0 to +4.1 mV (build/run_mm/v2_corners).
That change cost the narrow mode 1 to 2.5 dB of peak SNDR and was withdrawn (doc/notes, first
OTA's loads under feedback). The first OTA's copy now sits on o1p and o1n as the second OTA's
does (below), which on the same samples gives a spread of 3.94 mV and a worst sample of -8.3 mV
(build/run_lead/G_mm in the lead's work tree), and -6.7 to +6.8 mV over the corners and modes
with its level-shift resistor at 32 um (build/run_lead/F_corners).

The second OTA's eight copy units now take their gates from the first-stage outputs, four units on
o1p and four on o1n, so the copy follows the second stage's own gate level and the load level
drops out of cg2. The differential signal cancels in the copy's sum. The change adds devices, so
the samples are new draws, and on them the spread is 3.7 mV with the worst run at 5.9 mV
(build/run_mm/v2_mm). No current was added to either OTA for these changes, but the copy on o1
cost current and margin of its own (doc/notes, second OTA's copy on its first-stage outputs).

=============================== =============== =============== ===============
Mismatch run, tt, both modes    before          loads on cg2    copies on o1
=============================== =============== =============== ===============
runs with cg2 beyond 10 mV      1 of 32         0 of 32         0 of 32
ota1 cg2 spread, worst          6.38, -13.83 mV 3.61, -7.95 mV  3.94, -8.29 mV
ota2 cg2 spread, worst          5.20, 8.91 mV   3.66, 5.85 mV   3.66, 5.85 mV
lowest gain, pm, cm pm          61.0 dB, 64.5,  61.3 dB, 62.9,  61.3 dB, 62.9,
                                91.6 deg        91.5 deg        94.8 deg
folder                          build/run_mm/   build/run_mm/   build/run_lead/
                                base_mm         v2_mm           G_mm (ota1),
                                                                run_mm/v2_mm
                                                                (ota2)
=============================== =============== =============== ===============

A second draw of eight samples in both modes (signoff sim with --seed 2) checks that the spread
of the loads-on-cg2 change fell for more than these seeds; it was not repeated on the copies on o1. It gives 7.9 mV before and 4.4 mV after in the first OTA, with
three runs beyond 10 mV before (up to -13.8 mV) and none after, and 4.0 and 1.8 mV in the second
(build/run_mm/base_seed2, base_seed2_narrow, v2_seed2 and v2_seed2_narrow).

The rest of this note gives the figures of the loads-on-cg2 change. Over the four corners in both
modes every loop row holds (build/run_mm/v2_corners). The first OTA's margin is unchanged at 63.1
degrees at ff_hot in narrow mode and 73.7 degrees at ss_cold in wide mode, and its common-mode
margin is 92.4 degrees or more.

int1_settle settles in 8.47 ns at ss_cold, 8.09 ns at ss_hot, 6.93 ns at ff_hot and 7.19 ns at tt
(build/run_mm/v2_settle), against 8.61 and 7.91 ns before at ss_cold and ss_hot
(build/run_mm/base_settle). After clear the first integrator's output common mode, read at the
ends of ph2, now rises to vcm and peaks at most 23 mV above it (ss_hot). Before, it peaked 135 mV
above vcm at ss_hot and 97 mV at ss_cold.

The whole modulator at tt draws 2.995 mW in narrow mode and 4.833 mW in wide mode (mod_dc,
build/run_mm/v2_mod_dc_narrow and v2_mod_dc_wide), against 3.003 and 4.846 mW before (doc/notes,
replica and load-diode units inside the OTAs).

Since none of the first OTA's loads sits on vb1_pload any more, a mode change moves all of their
current through cg2, so the change was run at its two slowest cases (mode_switch in
tools/mode_switch.toml). The first integrator's common mode recovers 574 ns after the bias move
at ff_hot from wide to narrow mode, 325 ns before clear ends, and 298 ns after it at ss_cold from
narrow to wide mode, 595 ns before clear ends (build/run_mm/v2_ms_ff_hot_w2n and
v2_ms_ss_cold_n2w). The margin was 289 ns at least before (doc/notes, common-mode excursion at a
mode change).

What remains is the copy's mismatch against the second stage and the pfet-load diode's against
the loads. More copy units would lower it further but cost current, which the narrow mode's
power does not allow.
