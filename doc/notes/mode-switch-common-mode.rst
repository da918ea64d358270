Common-mode excursion at a mode change
======================================

The bias select switches a second tail reference unit into quivra_bias, so every first-OTA bias
line moves when the mode changes, the replica's and the load diodes' included. Each of the first
OTA's two common-mode loops is switched-capacitor. Sense capacitors Cs tie the outputs to a sense
node (cm1, cm2), which drives the load gates (cg1, cg2) through a gate resistor. Refresh
capacitors Cr are charged between two reference lines in ph1 and placed across an output and the
sense node in ph2. The first stage's pair of reference lines is vb1_rep and vb1_load, and the
second stage's is vcm and vb1_pload.

Sequence at tt
--------------

The table follows the change to wide mode at tt, sampled at the rising clk, with times from the
bias move (build/run_modeswitch/tt_n2w/spec/mode_switch/tt_from_wide_0.0, printed by
``python3 -m quivra.mode_switch_trace FOLDER --vdd 1.8 --columns ...``). All values are in volts.
The o1 and v1 columns are the common modes of the first stage's outputs and of the first
integrator's outputs.

======= ======== ========= ====== ====== ====== ====== ======
t (ns)  vb1_tail vb1_pload o1     cg1    v1     cg2    vcmi
======= ======== ========= ====== ====== ====== ====== ======
-12     0.644    0.641     0.621  0.693  0.896  0.634  0.433
10      0.611    0.624     0.646  0.701  0.830  0.622  0.404
33      0.577    0.583     0.705  0.724  0.401  0.528  0.226
55      0.566    0.571     0.739  0.742  0.200  0.460  0.169
77      0.563    0.568     0.739  0.750  0.266  0.437  0.206
122     0.562    0.567     0.710  0.752  0.694  0.472  0.382
211     0.562    0.566     0.673  0.745  1.073  0.566  0.513
323     0.562    0.566     0.674  0.746  0.924  0.569  0.449
881     0.562    0.566     0.674  0.746  0.902  0.568  0.430
======= ======== ========= ====== ====== ====== ====== ======

The bias lines move first and are within 6 mV of their new levels 55 ns (2.5 clocks) after the
move: vb1_tail falls 82 mV as the tail current doubles, vb1_rep and vb1_load rise 53 mV and
vb1_pload falls 75 mV. The first stage's refresh level, vb1_rep - vb1_load, moves by only 1 mV,
because both of its lines move together. Its loads must carry twice the current, however, and
cg1 must rise 53 mV. The sense capacitors pass only part of an output move to the load gates, so
the first stage's output common mode rises 116 mV by 55 ns, more than twice its final 51 mV,
before cg1 has caught up. Those outputs are the gates of the second stage's nfets, which then sink
far more than the pfet loads deliver, and the first integrator's output common mode falls to
0.17 V. The move drags cg2 197 mV down, three times its final 66 mV, because cg2 follows the
output through the sense capacitors at about a quarter of its swing (174 mV against 696 mV at
55 ns). Once the first stage has settled, the low cg2 drives the output up to 1.085 V, and the
refreshes then take it back to within 30 mV of its final 0.899 V 318 ns (14 clocks) after the
move. vcmi falls
0.26 V and recovers with the output, since the summing nodes are tied to it in clear and each
side of Ci1 (6 pF) couples the output's move onto it.

The change to narrow mode runs the same sequence with the signs reversed. The first stage's
output common mode falls 119 mV against a final 52 mV, the integrator's output common mode rises
to 1.747 V, cg2 is driven 275 mV up against a final 70 mV, and the output undershoots to 0.61 V
before it settles 557 ns (14 narrow clocks) after the move
(build/run_modeswitch/tt_w2n/spec/mode_switch/tt_from_wide_1.0).

Every corner
------------

The runs at ss_cold, ss_hot and ff_hot in both directions (folders in the note on the mode change
while running) show the same sequence. vb1_tail steps by 72 to 91 mV and vb1_pload by 64 to
84 mV, the first stage's refresh level moves by at most 1.8 mV, and the first stage's output
common mode overshoots to 2.1 to 2.5 times its final step of 44 to 58 mV.

Replicas inside the OTAs
------------------------

With the replica and load-diode units inside each OTA and the first OTA's compensation re-centred
against its floorplan wire estimates, the change was run again at ss_cold and ff_hot in both
directions (build/run_lead/mode_switch_landed in the lead's work tree, commit e17590d). The first
integrator's output common mode stays within 0.14 to 1.85 V in clear and recovers 303 to 610 ns
after the bias move, so clear outlasts it by 289 ns at least (ff_hot, wide to narrow mode). The
second integrator's common mode recovers 817 ns or more before clear ends.

Refresh rate
------------

The rate was taken from the stored level, the output common mode less the sense node at the end
of each ph2. Its error against the final level shrinks each clock by the factors below (the
median over the clocks where the error is above 10 mV and keeps its sign), against
1 - Cr/(Cs + Cr) from the capacitor areas.

=================== ========= ========= ================ ================
loop                Cs (um)   Cr (um)   1 - Cr/(Cs + Cr) measured, 8 runs
=================== ========= ========= ================ ================
first OTA, stage 1  6 x 6     4.5 x 4.5 0.64             0.71 to 0.77
first OTA, stage 2  8 x 8     5.5 x 5.5 0.68             0.65 to 0.81
=================== ========= ========= ================ ================

The first stage's refresh is slower than its area ratio in every run, and the second stage's in
seven runs of eight (0.65 at ss_cold in the change to narrow mode, where the output rings
hardest). The difference is consistent with charge that the sense node shares with the load
gates behind the gate resistor, which the area ratio leaves out. It was not measured separately.
From the second stage's 0.7 V excursion, its 0.73 to 0.79 a clock at tt gives 10 to 13 clocks
to 30 mV.
With the 2.5 clocks to the excursion's peak this roughly agrees with the recovery of 13.1 to
15.2 clocks over the corners.

The estimate in the design review's R25 is therefore confirmed in its count and corrected in
its path. The first stage's tail current does step by two and its output common mode does move,
but its stored level does not need to change, since its refresh lines move together. The large
excursion comes from the first stage's overshoot, which the sense capacitors let build up before
cg1 follows. The slow part is the second stage's loop, whose refresh level moves with vb1_pload
and whose gate is driven well past its final value. Cr1/Cs1 is 0.56, but the share that one
refresh removes is Cr/(Cs + Cr), 0.36 by area and 0.23 to 0.29 measured.

Clear from a held state
-----------------------

The model's integrator bench once showed the first integrator's output common mode about 0.5 V
below vcm during a two-clock clear at ss_cold in wide mode, with no mode change (the note on the
integrator state left after a short clear). That record is no longer on disk. The int1_clear
testbench (benches/int1_clear.sp, in tools/mode_switch.toml) reproduces the case with both
integrators, the bias block and the clock generator. It leaves the first integrator at about
+0.45 V with one full step, then clears for 40 clocks. Its parameters also give a mode change one
clock into the clear (the bench clock stays at the starting mode's frequency) and a diagnostic
capacitor of 1 nF that holds vcmi near its settled 0.46 V, which is never part of the design.
The figures below are printed by ``python3 -m quivra.int1_clear_post``, with times and clocks
from the start of the clear. All four runs are at ss_cold in wide mode (folders
build/run_modeswitch/clear_ss_cold_*, with the suffixes in the last row).

============================== ============ ============ ============= =============
figure                         from +0.45 V from +0.45 V mode change,  mode change,
                                            vcmi held    from zero     vcmi held
============================== ============ ============ ============= =============
v1 common mode in clear (V)    0.62..1.00   0.65..0.98   0.64..1.50    0.68..1.43
common-mode recovery           9.4 clocks   10.8 clocks  16.2 clocks   17.5 clocks
v1 differential after 2 clocks 0.303 V      0.330 V      -0.041 V      -0.042 V
v1 differential at clear end   0.061 V      0.072 V      -0.006 V      -0.006 V
vcmi in clear (V)              0.34..0.50   0.455..0.460 0.32..0.69    0.455..0.466
run folder suffix              drive1       drive1_hold  step          step_hold
============================== ============ ============ ============= =============

Holding vcmi changes neither case much, so vcmi only follows the output through Ci1 and the
clear switches. The clear from a held state is a different trigger from the mode change, since no
bias line moves. Clear shorts the outputs while the first OTA keeps its integrating feedback
(the design review's R11), so Ci1 keeps its charge, which can leave only through the summing-node
switches. The OTA holds its differential output against the short by driving its first-stage
outputs up to 0.2 V apart. One second-stage nfet then nearly turns off while the other sinks
many times its bias current, and because the pfet loads carry a fixed current, the output common
mode falls, by 0.27 V here, until cg2 and the refreshes bring it back. The differential leaves at
about 4% a clock, so 61 mV of the 0.45 V remain after 40 clocks. The model bench's dip in its
two-clock clear fits this mechanism, and its +0.50 V falling only to +0.24 V in two clocks is
close to the 0.30 V here. Its larger dip was not reproduced, since that bench's state at the time
is not on record. On a mode change the first integrator's differential is only 36 to 66 mV at
the start of clear in the mode_switch runs, so this part adds little to the bias step's
excursion.

Bench fix
---------

The first runs of int1_clear with vcmi held put the diagnostic capacitor's far plate at 0.04 V
instead of vcmi's settled level, so they pulled vcmi down rather than holding it. The far plate
now ramps with the supply to vcmi_level, and the four int1_clear runs were all made again
together (build/run_modeswitch/clear_ss_cold_*).
