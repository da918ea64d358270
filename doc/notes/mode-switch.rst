Mode change while running
=========================

quivra_control clears the loop on every change of the mode pin. The pin passes a two-flop
synchroniser on the falling clk, clear and ready then drop together, and the bias select and the
resonator enable follow the new mode one clock later, while clear is asserted and ready is low.
Clear then counts its clocks in the new mode and ready rises a clock after it ends. Clear lasts
41 clocks (0.915 us) when the change is to wide mode and 24 clocks (0.938 us) when it is to
narrow mode, so the bias move is followed by 40 wide or 23 narrow clocks of clear.

Testbench
---------

The mod_switch testbench is the whole modulator of mod_dc, with the same control logic models
and sources and a 0.125 V differential dc input. The deck parameter from_wide sets the direction
(0 narrow to wide, the default, 1 wide to narrow). The run starts in the first mode with the
bench clock of that mode. The mode pin moves 90.75 narrow clocks or 110.75 wide clocks after the
supply ramp, about 68 clocks after ready, and the bench clock changes to the other frequency at
the same instant. The change falls in the low half of a clock period and the first rising edge
of the new clock follows a quarter of its period later, so the clock has no short pulse. The run
stops 112 clocks of the new mode after the change, which leaves 67 wide or 84 narrow clocks after
ready has risen again.

Besides the mode lines and both integrators' outputs, the record holds the bias lines (vcmi and
the lines of both OTAs), and for each OTA its tail node, the sense and gate nodes of both
common-mode feedback loops (cm1, cg1, cm2, cg2) and one plate pair of each loop's refresh
capacitors.

The testbench is not a sign-off bench and no row judges its figures. It is run with
``make mode-switch``, which calls ``signoff sim tools/mode_switch.toml mode_switch`` and then
draws the record with ``tools/plots.py mode_switch``. The make variables MODE_SWITCH_CORNER (tt by
default) and MODE_SWITCH_DIRECTION (narrow-to-wide by default, or wide-to-narrow, which adds
``--at from_wide=1``) choose the run. tools/mode_switch.toml includes the locked limits and the
project's library, kit cells and drawn sampler, and holds this bench and the int1_clear bench
of the common-mode note.

Timing
------

Times are taken from the 50% crossing of the mode pin. The bitstream is read at the rising clk,
as in mod_dc. The figures agree at every corner within 0.2 ns, and the values below are
from tt (run folders build/run_modeswitch/tt_n2w/spec/mode_switch/tt_from_wide_0.0 and
build/run_modeswitch/tt_w2n/spec/mode_switch/tt_from_wide_1.0, 415 s and 467 s of ngspice time).

================================================ ====================== ======================
figure                                           narrow to wide         wide to narrow
================================================ ====================== ======================
mode pin to ready low                            62.3 ns                108.3 ns
mode pin to clear asserted                       62.2 ns                108.2 ns
clear asserted                                   0.915 us, 41 clocks    0.938 us, 24 clocks
mode pin to ready high again                     1.000 us               1.085 us
moves of bias_wide and resonator_on              one each, in clear     one each, in clear
bitstream mean in narrow mode, ready high        0.2353 over 68 clocks  0.2381 over 84 clocks
bitstream mean in wide mode, ready high          0.2537 over 67 clocks  0.2647 over 68 clocks
================================================ ====================== ======================

A plain mean over N clocks takes only the values (2k - N)/N for k ones. Each mean is therefore a
value near the expected 0.25 that its record length allows. Over all runs below the means lie
between 0.2239 and 0.2647, and no mode line moves outside clear or with ready high.

Common mode in the clear
------------------------

When the bias select moves, the first integrator's output common mode leaves vcm by 0.3 to
0.8 V, downward when the change is to wide mode and upward when it is to narrow mode, and rings
back. The recovery is taken from the bias move to the instant after which the common mode,
sampled at every rising clk, stays within 30 mV of its final value (the mean of the last 16 clock
samples of the run, with the loop running in the new mode). The margin is the time from that
instant to the end of clear. Extremes are taken over the whole clear from the continuous record.
The cause is traced in the note on the common-mode excursion at a mode change.

======== =============== ============= ========== =========== ============ =========================================
corner   direction       v1 common     recovery   margin      v2 common    run folder
                         mode (V)                              mode (V)     (build/run_modeswitch/...)
======== =============== ============= ========== =========== ============ =========================================
tt       narrow to wide  0.168..1.085  318 ns     575 ns      0.843..0.938 tt_n2w/spec/mode_switch/tt_from_wide_0.0
tt       wide to narrow  0.568..1.747  557 ns     341 ns      0.838..0.948 tt_w2n/spec/mode_switch/tt_from_wide_1.0
ss_cold  narrow to wide  0.289..1.022  295 ns     598 ns      0.844..0.925 ss_cold_n2w/spec/mode_switch/ss_cold
ss_cold  wide to narrow  0.644..1.598  510 ns     389 ns      0.833..0.931 ss_cold_w2n/spec/mode_switch/ss_cold_from_wide_1.0
ss_hot   narrow to wide  0.224..1.067  318 ns     575 ns      0.854..0.942 ss_hot_n2w/spec/mode_switch/ss_hot
ss_hot   wide to narrow  0.662..1.631  541 ns     357 ns      0.855..0.952 ss_hot_w2n/spec/mode_switch/ss_hot_from_wide_1.0
ff_hot   narrow to wide  0.135..1.149  339 ns     554 ns      0.854..0.959 ff_hot_n2w/spec/mode_switch/ff_hot_from_wide_0.0
ff_hot   wide to narrow  0.524..1.860  595 ns     303 ns      0.858..0.982 ff_hot_w2n/spec/mode_switch/ff_hot_from_wide_1.0
======== =============== ============= ========== =========== ============ =========================================

The recovery is a count of clocks rather than a time: 13.1 to 15.2 clocks in either direction at
every corner. Clear holds 40 wide clocks after the bias move but only 23 narrow ones, so the
change to narrow mode has the smaller margin, 303 ns or 7.8 clocks at ff_hot, where clear lasts
1.5 times the recovery. The second integrator's common mode stays within 85 mV of vcm and is back
within 30 mV of its final value at most 153 ns after the move. Every run recovers inside clear,
and no bit is taken while the common mode is away from vcm. The first integrator's differential
output, 36 to 66 mV at the start of clear, is within 2 mV of zero at its last clock (figures
printed by ``python3 -m quivra.mod_switch_post`` run again on each folder after it gained them). The runs took 315 to 488 s of
ngspice time each. Mismatch samples were not run, nor a change made while the loop is overloaded.
