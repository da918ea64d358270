Crossings
=========

Each block's shortest bench was run once, outside CI, at the crossings that the operating
ranges allow beyond the four sign-off corners. Supply and temperature were moved with
``signoff sim --at`` on a sign-off corner, and the corners with the passives against the
transistors come from crossings/quivra_crossings.toml, which CI does not run. The slow and
cold crossing (ss, -40 C, 1.71 V, high resistors and capacitors) is the sign-off corner
ss_cold, so its figures are those of the sign-off run.

============ ======= ====== ======= =========================================================
Crossing     Process Temp   Supply  Resistors and capacitors
============ ======= ====== ======= =========================================================
ff_hot_1v71  ff      85 C   1.71 V  low (ff_hot with ``--at vdd=1.71``)
ff_cold_1v89 ff      -40 C  1.89 V  low (ff_hot with ``--at temp=-40``)
ss_lowrc     ss      -40 C  1.71 V  low
ff_highrc    ff      85 C   1.89 V  high
============ ======= ====== ======= =========================================================

Comparator
----------

Delay from the rising clk over overdrives of 1 to 250 mV, and the hysteresis found by the
bench's 0.1 mV staircase (runs build/run_main/cross/cmp_ff_hot_1v71, cmp_ff_cold_1v89 and
cmp_rc, with the clock generator of commit 9ef19b0).

============ ============= ============= ===================
Crossing     Delay min, ns Delay max, ns Hysteresis, mV
============ ============= ============= ===================
ff_hot_1v71  1.153         1.379         below the 0.1 step
ff_cold_1v89 0.897         1.083         below the 0.1 step
ss_lowrc     1.429         1.867         below the 0.1 step
ff_highrc    1.027         1.224         below the 0.1 step
============ ============= ============= ===================

The decision stays valid within the 2 ns budget and well before the falling clk at every
crossing. The shortest delay, 0.90 ns at ff and -40 C, is the one the output register's hold
constraint must take.

Clock generator
---------------

Both modes at each crossing (runs build/run_main/cross/cg_ff_hot_1v71, cg_ff_cold_1v89 and
cg_rc). The gap is the smaller and larger of the two non-overlap gaps, and the delay is that
of ph1d and ph2d after ph1 and ph2.

============ ============== ============== ========= ==============================
Crossing     Gap, ns        Delay, ns      Edge, ns  Main phases beyond the rails
============ ============== ============== ========= ==============================
ff_hot_1v71  0.534 to 0.586 0.266 to 0.298 0.257     5.0 mV above, 7.5 mV below
ff_cold_1v89 0.427 to 0.466 0.202 to 0.222 0.180     6.8 mV above, 8.8 mV below
ss_lowrc     0.726 to 0.774 0.336 to 0.362 0.269     6.5 mV above, 10.0 mV below
ff_highrc    0.461 to 0.512 0.229 to 0.259 0.240     4.9 mV above, 7.3 mV below
============ ============== ============== ========= ==============================

The gap stays inside 0.3 to 0.8 ns and the delayed phases inside 0.2 to 0.5 ns at every
crossing. The delay is closest to its lower bound at ff and -40 C (0.202 ns). The rail
figures in the table are from narrow mode, where the resonator phases are idle. In wide mode
the resonator phases set them, at 8.6 to 10.6 mV above vddd and 9.8 to 11.3 mV below vssd,
and the gaps and delays move by less than 1 ps. These runs were made with the clock
generator of commit 9ef19b0, the one signed off.

Sampler
-------

The sampler bench with the extracted sampler, the clock generator and the reference switches
(runs build/run_main/cross/smp_ff_hot_1v71, smp_ff_cold_1v89, smp_ss_lowrc and
smp_ff_highrc). They were made with the clock generator of commit 290c099, whose main phases,
the only lines that the sampler bench uses, are those of the signed-off 9ef19b0.

============ ========== ====================
Crossing     SFDR, dB   Terminal stress, vdd
============ ========== ====================
ff_hot_1v71  117.3      1.015
ff_cold_1v89 130.7      1.019
ss_lowrc     126.3      1.024
ff_highrc    116.7      1.016
============ ========== ====================

SFDR holds its 76 dB with 40 dB or more to spare. Terminal stress misses 1.0 vdd here as at
the sign-off corners, for the reasons given on the pending list, and no crossing is worse
than ss_cold.

OTAs and the first integrator
-----------------------------

Both loop benches in both modes and int1_settle in wide mode (runs
build/run_main/cross/ota_ff_hot_1v71, ota_ff_cold_1v89, ota_ss_lowrc and ota_ff_highrc, the
cells of commit a4a096a). Each entry gives narrow and wide mode.

============ ============= ============= ============= ============= ============== =========
Crossing     OTA1 gain, dB OTA1 pm, deg  OTA2 gain, dB OTA2 pm, deg  cg2 offset, mV settle, ns
============ ============= ============= ============= ============= ============== =========
ff_hot_1v71  64.7, 61.8    58.6, 61.8    62.0, 62.0    62.9, 61.3    -2.9 to 11.7   8.56
ff_cold_1v89 67.5, 66.2    63.4, 62.5    63.2, 64.7    64.6, 64.9    -8.3 to -2.0   6.83
ss_lowrc     68.4, 68.0    67.4, 68.2    61.4, 64.3    67.7, 66.8    -14.8 to -9.3  7.58
ff_highrc    68.4, 66.8    70.0, 71.1    66.5, 66.6    72.8, 72.7    6.6 to 14.6    7.04
============ ============= ============= ============= ============= ============== =========

Every row that these benches carry holds at every crossing: the lowest gain is 61.4 dB (second
OTA, ss_lowrc, narrow), the lowest margin 58.6 deg (first OTA, ff_hot_1v71, narrow), the
common-mode margins are 91 deg or more, and the slowest settling is 8.56 ns. The smallest
saturation margin is 91 mV (second OTA's input pair, ss_lowrc, narrow), and the second-stage
current stays within 0.95 to 1.12 of nominal. The second stage's CMFB control voltage leaves
the plan's 10 mV band where the passives move against the transistors (up to 14.8 mV) and at
ff_hot with 1.71 V (11.7 mV), because the level-shift resistor of the pfet-load diode moves
with the resistor corner while the currents follow the transistors. That band is the plan's,
not a row of the specification, and stands on the pending list.
