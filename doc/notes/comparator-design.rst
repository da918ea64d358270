Comparator
==========

quivra_comparator is a StrongARM latch followed by a static SR latch, supplied from vddd.
The latch input from the clock generator rises with ph1, so the comparator resolves v2 as
it was settled at the end of the previous ph2. While latch is low every internal node of
the StrongARM stage is precharged to vddd, and the SR latch holds the last decision until
the next rising clk.

Ports
-----

=========== ========= =======================================================
Port        Direction Description
=========== ========= =======================================================
v2p, v2n    in        second integrator outputs, 0.5 to 1.3 V around vcm
latch       in        evaluates while high, from the clock generator
dout        out       1 when v2p is above v2n, to the DAC gating and the output
d_b         out       complement of dout, to the DAC gating
vddd, vssd  supply    digital supply
=========== ========= =======================================================

Circuit
-------

The input pair is nfet_01v8_lvt, 4 um by 0.3 um. At ss_cold and 1.71 V a standard nfet
pair at a 0.9 V common mode leaves its source within about 0.15 V of ground, and a pfet pair
from vddd would sit near threshold, so the low-threshold nfet pair keeps the tail in
conduction at every corner. The pair area (1.2 um2) is a compromise between mismatch offset
and the charge kicked back into v2 when the drains fall. The tail has twice the W/L of one input device.

Each StrongARM output drives one inverter, and the inverters drive a cross-coupled NOR
latch. The inverters keep the load on both StrongARM outputs equal whatever the SR latch
holds, because a gate driven directly by an output would load it differently for each
stored state and turn the previous decision into an offset. Both outputs are buffered by
inverters sized for about 40 fF of DAC gating gates and wire. Their loads are estimated in
the bench at 30 fF each.

Note that at 1 mV of input the losing StrongARM output falls to about 0.9 V before the
latch separates the outputs, so the inverters into the SR latch must not switch below
that level. A larger tail made both outputs cross vdd/2 (see comparator-delay).

Testbench
---------

The comparator bench drives the real clock generator at 44.8 MHz from a 100 ps clock
through 50 ohm, with the switch gate loads of the clock generator bench. Each input side is
driven through 300 ohm into a 1 pF MIM capacitor to ground, which stands in for the second
OTA output with its 1 pF integrating capacitor. The differential input changes 1 ns after
each falling clk. The program is a warm-up at -250 mV, then overdrives of 1, 2, 5, 10, 25,
50, 100 and 250 mV alternating in sign so that every decision toggles, then a staircase of
19 levels from -12 to +12 mV (0.1 mV steps near zero), each level taken once after a
+250 mV decision and once after a -250 mV decision.

The decision is read on the falling clk, as the output register takes it. The delay runs
from the rising clk at vdd/2 to the vdd/2 crossing of dout and of d_b. delay_min_ns takes the
earlier output and delay_max_ns the later one, over every toggling decision of 1 mV or
more. A trip point lies midway between the highest staircase level decided low and the
lowest decided high. hysteresis_mv is the distance between the trip points after a strongly
positive and a strongly negative decision, and offset_mv their mean. Both trip points are
printed too, because the width alone hides its sign. The measurement is quivra.comparator,
run by quivra.comparator_post.

Results
-------

Schematic with estimated wire loads and no mismatch, so offset_mv is the systematic part
only. The staircase steps are 0.1 mV near zero, and the trip points fall on either side of
zero by half a step, so the hysteresis is below that resolution. At tt and ss_cold the
trip point after a positive decision is the higher one, so the comparator leans towards
toggling, and at ff_hot it leans the other way.

======================== ======= ======= =======
Figure                   tt      ss_cold ff_hot
======================== ======= ======= =======
delay_min_ns             1.199   1.455   1.030
delay_max_ns             1.451   1.894   1.227
hysteresis_mv            0.1     0.1     0.1
offset_mv                0       0       0
======================== ======= ======= =======

The runs are build/run_comp/cmp_tt4, cmp_ss_cold and cmp_ff_hot. Of delay_max_ns at tt,
0.94 ns is the clock generator's latch edge. The decision at 1 mV is within the 2 ns
budget at ss_cold by about 0.1 ns.

The largest kickback at tt, within 3 ns of a rising clk, is 3.6 mV on one side and 1.8 mV
differential, and it settles through the 300 ohm source before the next decision. A
mismatch run of the offset has not been made.
