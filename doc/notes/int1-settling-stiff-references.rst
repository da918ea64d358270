First integrator settling with stiff references
===============================================

With the references and vcm from 10 ohm, the first integrator's large steps at ss_hot in wide mode
settled to 0.5% in up to 10.03 ns, against 9 ns. The settling bench had fed the references through
25 ohm with 100 pF and taken one step from rest, and passed at 7.4 to 8.5 ns.

The bench now runs a block of 14 steps of both signs (0.5 V and 0.25 V on v1, from 0, plus or minus
0.25 V and plus or minus 0.5 V) on the normal clock under each of three sources: 25 ohm with 100 pF,
10 ohm alone and 10 ohm with 100 pF. A fourth block repeats the steps with 50 ns phases and gives
each step's settled size. Before the change it read 10.03 ns at ss_hot with 10 ohm and 9.79 ns with
10 ohm and 100 pF (build/signoff/t05.sim.int1_settle in the lead's work tree), and 7.97 to 8.09 ns at
tt, ss_cold and ff_hot (build/signoff/base.sim.int1_settle).

Cause
-----

A diagnostic copy of the bench that saved the OTA's inner nodes (helper C's work tree,
build/runC_sshot and runC_loopdump_*) showed the mechanism of a 0.52 V step at ss_hot.

* The plate step reaches the summing nodes through Cs1 faster than the OTA answers, so both stages
  are overdriven and v1 first moves about 1.5 times the step the wrong way.
* The rising output loses its nfet drive and climbs on the pfet loads' standing current alone
  (about 0.55 mA, 0.15 V/ns), while the falling side is pulled fast. The output common mode dips
  120 mV, and the first stage recovers slowly.
* The falling side then overshoots by 2.1 to 2.3% at 6.5 ns and returns with a 1.9 to 2.1 ns tail.
  The phase-2 loop's gain-bandwidth below crossover is 111 MHz at ss_hot, against 136 to 138 MHz at
  tt and at ss with resistors and capacitors low. The 136 MHz crossover printed by the loop bench is
  lifted by the nulling resistor's zero, so it overstated the settling speed.

With 25 ohm and 100 pF the reference line dips when the DAC draws its charge and recovers with a
2.5 ns time constant. That shortfall cancelled most of the overshoot, so the old bench passed.

Attempts
--------

Every figure below is int1_settle at ss_hot, worst step, for 25 ohm with 100 pF, 10 ohm, and 10 ohm
with 100 pF.

==================================================== =========================== =====================================
change                                               settling (ns)               other effect
==================================================== =========================== =====================================
0.45 pF across the pfet-load level resistor          9.91 with 10 ohm            loop rows unchanged, no gain
nulling resistor l = 1.45 um                         8.64 / 10.50 / 10.03
nine Miller units                                    8.52 / 9.92 / 9.75
second stage 66 units, loads 67                      10.20 / 7.10 / 7.38         25 ohm source left on its recovery
second stage 77 units, loads 78                      10.50 / 8.78 / 8.94         o1 too heavily loaded
66 units with nine Miller units                      9.007 / 8.41 / 7.89         narrow-mode noise on Ci1 up 9%
66 units with nulling resistor l = 2.2 um            10.50 / 8.30 / 8.46         ss_cold wide margin 46.2 deg
wide-mode first-OTA current 1.125x                   8.33 / 9.03 / 8.67          ss_cold wide margin 61.1 deg
wide-mode first-OTA current 1.25x                    9.13 / 8.07 / 7.35          ss_cold wide margin 50.9 deg
wide-mode first-OTA current 1.5x                     9.52 / 6.14 / 6.49          margin 37.0 deg, gain 60.09 dB
wide-mode first-OTA current 7/6 (taken)              8.72 / 8.74 / 8.32          ss_cold wide margin 57.2 deg
==================================================== =========================== =====================================

The first row ran in helper C's work tree (build/runC_fix1_sshot), the compensation and
second-stage rows in helper B's (build/var/vA to vG), and the current rows in helper A's
(build/runs/r01 to r21). A faster OTA removes the overshoot that hid the 25 ohm line's recovery,
so that source gets slower as the stiff sources get faster. More current in wide mode lifts the
ph1 loop gain at ss_cold into a flat region between 200 and 500 MHz, where the phase falls
steeply, so the margin there sets the upper bound.

Fix
---

The bias block's unit is now a sixth of iref. The first OTA takes three units always and four more
in wide mode, 11.7 uA against 10 uA before, and narrow mode keeps its 5 uA. Every other mirror has
three times its units, so its current is unchanged. Every step then settles within 8.74 ns at
ss_hot, 8.73 ns at ss_cold and 8.05 ns at ff_hot under all three sources. The margin to 9 ns is a
quarter of a nanosecond.
