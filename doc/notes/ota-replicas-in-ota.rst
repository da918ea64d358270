Replica and load-diode units inside the OTAs
============================================

Each OTA now makes its own bias levels. The tail diode, the load level (vb1_load, vb2_load), the
replica (vb1_rep, vb2_rep), the copy into the pfet-load diode with its level shift (vb1_pload,
vb2_pload) and the tail-line decoupling sit in quivra_ota1 and quivra_ota2, so a layout can place
each unit beside the devices that copy it. quivra_bias sends one sink current to each OTA from its
nfet mirror into the OTA's tail diode (ibias, 10 uA in wide mode). The first OTA's current keeps its mode
switch and is halved in narrow mode, so every level of that OTA follows mode as before. The nodes
keep their names inside each OTA, and the testbenches probe them as v(xdut.vb1_load) and
v(xdut.vb1_pload).

The vcmi generator stays in quivra_bias. Its pfet mirror was gated by the second OTA's tail line,
and it now has a gate line of its own with two tail-diode units, two sink units from the
reference and a 15 x 15 um decoupling capacitor, the same as the second OTA's tail line. A DC check
of the bias block gives vcmi = 0.40716 V at tt and 0.28344 V at ss_cold both before and after the
move (build/run_r29/vcmi, base_* and new_*). The new gate line adds 10 uA to the bias block.

Move alone
----------

The move keeps every unit's size and count. The loop benches at tt in both modes give the same
figures before and after it, except the OTA's own supply current, which now includes its bias
levels (build/run_r29/base_tt against build/run_r29/tt).

===== ==== ============ =========== ============ ===========
OTA   mode cg2 mV,      cg2 mV,     idd mA,      idd mA,
           before       after       before       after
===== ==== ============ =========== ============ ===========
ota1  0    -4.361       -4.360      0.725        0.785
ota1  1    2.467        2.467       1.408        1.526
ota2  0    3.026        3.025       0.336        0.456
ota2  1    2.015        2.015       0.337        0.456
===== ==== ============ =========== ============ ===========

Gain, phase margins, crossovers, i2 ratio, saturation margin and cg1 agree within 0.04 dB,
0.04 deg, 0.1 MHz and 0.03 mV. idd rises by the 60 uA (narrow) and 120 uA (wide) of the first OTA's
levels and by the 120 uA of the second OTA's. No row of the specification uses idd_ma.

The mismatch run of the moved circuit (build/run_r29/mismatch_move) draws new samples, because
the draws follow the order of the devices in the netlist. cg2 left its 10 mV band in 16 of 32
runs, up to 17.4 mV in the first OTA and -15.8 mV in the second.

Sources of the cg2 offset
-------------------------

Each unit's drain current and threshold were printed in the held operating point of every
sample (build/run_r29/diag, a copy of each loop bench with the prints added, on the same seeds).
Two sources account for most of the offset.

- The copy into the pfet-load diode. cg2 follows the ratio of a second-stage unit's current to a
  copy unit's. With four copy units that ratio spread over -8.0 to +10.4% in the second OTA, and
  cg2 moved about 1.5 mV per percent. The second stage itself carries mult, so its share is small.
- The load level. Its units set cg1 against vb1_load, and the first-stage common-mode feedback
  holds the first stage's output at vb1_rep plus that offset. A cg1 offset of -3.1 mV therefore
  lowered the second stage's current by about 3%, which gave about 9 mV of cg2 in the first OTA,
  where only 30 of the 56 pfet-load units are under feedback.

The replica diode does not enter, because the second stage and the copy share its level, and the
tail diode cancels between the load level and the tail.

Fix
---

The copy, the pfet-load diode and the level-shift sink were repeated with the same units and the
same current per unit, and the level-shift resistor shortened in proportion, so the nominal
levels stay in place. The first OTA's load level went from four units to twelve.

============================== ============== ============== ============== ==============
Group                          ota1 before    ota1 now       ota2 before    ota2 now
============================== ============== ============== ============== ==============
load level (PU mirror, NU)     4 + 4          12 + 12        4 + 4          4 + 4
copy (RU)                      4              16             4              8
pfet-load diode (PL)           5              18             5              10
level-shift sink (NU)          2              4              2              4
level-shift resistor l (um)    88             44             145            72.5
============================== ============== ============== ============== ==============

The cost is DC current. At tt the first OTA draws 0.873 mA in narrow mode and 1.700 mA in wide
mode, and the second 0.507 mA (build/run_r29/tt_final). Against the tree before the move, with
the vcmi gate line, that is 150 uA more in narrow mode and 236 uA more in wide mode. The whole
modulator at tt in narrow mode draws 3.003 mW against 2.733 mW before (mod_dc,
build/run_r29/mod_dc_tt_narrow), with a bitstream mean error of 0.78% and start-up in 2.094 us.
In wide mode it draws 4.846 mW against 4.417 mW, with the same mean error and start-up in 2.072 us
(build/run_r29/mod_dc_tt_wide).
The narrow-mode power was held within 10% of its value before the move, and that bound stopped
the count of copy and load units.

The nominal cg2 moved by up to 0.6 mV at tt (ota1 narrow -4.18 mV, wide 3.04 mV, ota2 2.81 and
1.80 mV), because the shorter resistors do not scale their drop exactly. Over the corners cg2 now
sits within -9.5 to +7.6 mV in the first OTA and -9.5 to +6.7 mV in the second, where the first
OTA read -10.0 mV at ss_cold in narrow mode before (build/run_r29/ss_cold against
build/run_r29/final_ss_cold). Against the moved circuit, gain moves by at most 0.1 dB, the margin by
0.23 deg, the common-mode margin by 0.47 deg and the i2 ratio by 0.016 at any corner.
int1_settle at tt gives 7.778 ns against 7.782 ns before, and the full and half steps transfer
3.438 and 3.141% more than the ideal step against 3.415 and 3.094% (build/run_r29/final_int1_settle_tt
and base_int1_settle_tt).

============================ =========== ============== =================
Mismatch run (8 samples,     runs out of worst cg2 mV   folder
both modes, both OTAs)       10 mV                      build/run_r29/...
============================ =========== ============== =================
move alone                   16 of 32    17.4, -15.8    mismatch_move
copy units only (20 and 8)   6 of 32     19.0, 10.5     mismatch_units
copy and load-level units    5 of 32     11.9, 10.5     mismatch_final
============================ =========== ============== =================

In the last run every locked row holds in every sample (gain at least 62.7 dB, margin at least
64.5 deg, common-mode margin at least 89.9 deg), and the second-stage current stays within 0.928
to 1.185 of nominal. cg2 still leaves its band in five runs, by at most 1.9 mV. The rest of the
offset is the copy's mismatch in the second OTA and the copy and load level in the first, and
closing it with more units would take the narrow-mode power past that 10%.
