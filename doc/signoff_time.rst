Sign-off run time
=================

A sign-off simulates 24 whole-modulator transients (mod_dc at four corners in both modes and
over eight mismatch samples, agree at four corners in both modes), the model bench at four
corners, and the shorter block benches. The resonator fault reruns the model bench at every
corner and the power fault reruns mod_dc at tt in wide mode. Every run is one ngspice process
on one thread.

Each bench prints ngspice's ``rusage`` figures after its transient: time points (accepted and
rejected), Newton iterations and analysis time. The analysis time grows with the load on the
machine. The same deck read 266 s with four other runs beside it and 328 s with twelve, and in
the whole sign-off run below the analysis times add up to 488 minutes against 314 CPU-minutes
from ``time``, so they are not CPU time alone. Time points and iterations do not depend on the
load, so they are the figures to compare between runs. The CPU columns below are analysis
times.

Per run at tt
-------------

The runs before the changes were taken with the benches as they were at the start of this
work, in build/run_lead/base_a (OTA loops, mod_dc, agree), base_b (sampler, int1_settle, model)
and base_c (comparator). The runs after were taken in the lead's work tree at commit 4d4a7d1
(build/run_lead/xtrtol, model_par and agree_after). Figures are summed over every transient of
the run. Four to twelve other ngspice runs shared the machine during each.

================================ ====== ============== =========== ============== ===========
bench                            runs   points before  time before points after   time after
================================ ====== ============== =========== ============== ===========
mod_dc, narrow                   9      157,762        606 s       83,271         266 s
mod_dc, wide                     9      159,289        597 s       77,909         260 s
agree, whole modulator           8      158,526        543 s       80,590         327 s
agree, block simulations         8      214,920        288 s       214,920        459 s
model, block simulations         8      319,375        592 s       319,375        436 s
comparator (in model and agree)  16     217,338        264 s       30,680         33 s
sampler                          12     79,785         87 s        unchanged
int1_settle                      4      75,112         226 s       unchanged
ota1_loop, narrow / wide         8      36,873/22,500  56/38 s     unchanged
ota2_loop, narrow / wide         8      36,018/21,672  36/23 s     unchanged
================================ ====== ============== =========== ============== ===========

The runs column counts the sign-off's runs of each, with the faults. The agree rows give the
mean of its two modes. The comparator change was already in the work tree when the agree and
model runs before the changes started, so their block simulations hold the comparator at
100 ps in both columns. The model bench's block simulations now run three at a time, and
its wall time fell from 592 s to 174 s. The agree bench runs its block simulations beside its
whole-modulator run, and the twelve runs then beside each other explain its higher CPU time
after.

Changes
-------

- Whole-modulator runs set ``xtrtol=7`` (doc/notes, whole-modulator run time with the
  event-driven logic). This halves their time points and restores the step count that the same
  run had without the logic (272 to 313 s of analysis time in the first sign-off run).
- The model and agree benches run the comparator bench with a 100 ps maximum step in place of
  10 ps. Only the trip points enter the model, and they are the same at both steps (0.05 and
  -0.05 mV, run build/run_lead/base_c against build/run_lead/cmp/out/spec/cmp_100). The decision
  delays move by up to 16 ps, so the comparator bench itself keeps 10 ps.
- The model bench runs its ten block simulations three at a time, and the agree bench runs its
  six block simulations beside its whole-modulator transient. The parameter files are the same
  digit for digit (build/run_lead/base_b against model_par), and so are sndr_narrow (79.87 dB)
  and sndr_wide (57.82 dB) at tt.
- ``make signoff`` runs the sampler's configuration on three cores beside the modulator's.
  signoff starts the runs of a configuration in the order of the locked rows.

Whole-modulator figures under the tolerance change
--------------------------------------------------

============================== ==================== ================== =====================
figure at tt                   trtol 1 (base_a)     xtrtol 7 (xtrtol)  reltol 1e-4 (tight)
============================== ==================== ================== =====================
mean_error_pct, narrow         0.78125              0                  0
mean_error_pct, wide           0                    0.78125            0
triangular_mean, narrow        0.25                 0.24988            0.24988
triangular_mean, wide          0.24855              0.24867            0.24855
power_mw, narrow               2.7331               2.7302             2.7339
power_mw, wide                 4.4171               4.4138             4.4179
startup_us, narrow             2.0938               2.0938             2.0938
startup_us, wide               2.0715               2.0715             2.0715
time points, narrow / wide     157,762 / 159,289    83,271 / 77,909    179,704 / 181,608
============================== ==================== ================== =====================

The tight run keeps xtrtol at 7 and tightens reltol to 1e-4 (build/run_lead/tight in the lead's
work tree). Its bitstream matches the xtrtol run in narrow mode and the trtol 1 run in wide
mode, so the single decisions that differ between the three are the numerics' own spread, one
count of the 256 in the mean. Power spreads by 0.14% and start-up not at all. The whole-modulator
rows keep margins of 1.2% FS (dc), 2.9 us (start-up) and 1.7 mW (power) against that spread.

Whole sign-off
--------------

``time .ci/run`` on a fresh clone of commit 53e5866, with an empty HOME and CI=true and no
other work on the machine, took 41.8 minutes of wall time and 314.5 CPU-minutes (312.1 user,
2.4 system), against 87.7 minutes and 521 CPU-minutes for the same command on commit ac9fe05.
The modulator's spec check took 34.7 minutes and its three faults 6.7 minutes, and the
sampler's configuration ran beside it on three cores and took under 4 minutes. The pytest
cases took 23 s.

=================================== ====== ============ ===================
bench, in the run of 53e5866        runs   time points  analysis time, min
=================================== ====== ============ ===================
agree (whole modulator and blocks)  56     2,360,964    215.7
mod_dc                              16     1,274,044    81.6
model                               40     1,278,752    81.6
faults (mod_dc at tt, model x 4)    41     1,359,513    36.2
int1_settle                         4      643,684      30.6
sampler, modulator's configuration  12     953,183      23.1
sampler, sampler's configuration    4      316,538      8.0
ota1_loop and ota2_loop             16     470,587      11.5
=================================== ====== ============ ===================

The runs column counts ngspice runs. The agree bench is the last of the locked rows, so its
eight runs start together once the mod_dc runs have ended, each with four ngspice processes,
and its analysis times are those of a machine loaded four times over. By time points the 24
whole-modulator runs take 1.9 million of the 8.7 million, and the model and agree benches' block
simulations 3.0 million, each point of a block bench being much cheaper than one of the whole
modulator.

The 30 minutes are not reached. What remains is the whole-modulator floor of about 260 s of
analysis time a run (24 runs and the power fault's one), the block simulations that the model
and agree benches repeat at every corner and mode (the sampler bench alone is 80,000 points of
each), and the fault phase, which signoff runs after the spec check, one fault after another.

First integrator settling in two transients
-------------------------------------------

int1_settle ran four transients a corner: the full and the half step, each once with a normal
ph2 for the settling and once with the clock stopped after the step's ph1 for the settled value.
Up to the fall of the step's ph2 the two runs of a step are the same circuit under the same
sources, so the bench now runs only the stopped-clock transient of each step. The settling
window starts at the rise of the step's ph2 and lasts as long as the ph2 before the step, which
is where a normal ph2 falls. That window was 10.696 ns at tt and 10.566 ns at ss_cold in the
normal runs before the change and is the same to 0.2 ps in the new records.

Both columns ran with ``signoff sim`` on one thread. The runs before are in
build/run_time/settle_base_tt and settle_base_ss_cold, the runs after in settle_new_tt and
settle_new_ss_cold. Points and iterations are summed over the transients of the run.

============================= ================ ================ ================ ================
figure                        tt, before       tt, after        ss_cold, before  ss_cold, after
============================= ================ ================ ================ ================
transients                    4                2                4                2
time points                   162,002          86,949           160,467          86,197
Newton iterations             397,921          210,244          407,422          214,941
settle_full_ns                6.5006           6.5006           6.4468           6.4468
settle_half_ns                7.7815           7.7815           7.5745           7.5745
settle_ns                     7.7815           7.7815           7.5745           7.5745
transfer_full_pct             3.4146           3.4146           2.9915           2.9915
transfer_half_pct             3.0941           3.0941           2.6526           2.6526
step_linearity_pct            0.31089          0.31089          0.33012          0.33012
============================= ================ ================ ================ ================

The stopped-clock transients are the same runs as before, point for point, so the transfer
figures are unchanged digit for digit and the settling times agree to 1e-5 ns.

At ff_hot, the corner with the longest settling, the deck as it was ran through the model
bench's ngspice runner with the corner's header and netlist from the new run
(build/run_time/blocks/settle_old_ff_hot against build/run_time/settle_new_ff_hot). Its
stopped-clock records are the same as the new ones byte for byte.

============================= ================ ================
figure at ff_hot              before           after
============================= ================ ================
time points                   162,025          86,961
Newton iterations             380,876          201,884
settle_full_ns                8.51574          8.51574
settle_half_ns                8.24878          8.24878
transfer_full_pct             4.49341          4.49341
transfer_half_pct             4.77707          4.77707
step_linearity_pct            -0.27072         -0.27072
============================= ================ ================

The sign-off runs int1_settle at four corners, so the change removes about 300,000 of the
643,684 time points that the bench took in the run of 53e5866. At that run's analysis time per
point this is about 14 minutes of analysis time, or about 9 CPU-minutes once scaled by the
ratio of CPU time to summed analysis time (314 to 488 minutes) in the same run.

Step changes tried and not taken
--------------------------------

A 47 ps maximum step in int1_settle halves its time points again (21,352 and 21,353 at tt,
run build/run_time/blocks/settle_tt_47p, and 21,188 and 21,186 at ss_cold, settle_ss_cold_47p),
and settle_ns moves by -0.04 ns at tt and -0.012 ns at ss_cold. At tt, however, v1 entered the
step at +5.5 mV in place of -4.1 mV and settled 3.2 mV further from it, so the full step's
transfer error read 4.05% in place of 3.41%, the half step's 4.36% in place of 3.09%, and the
step linearity -0.30% in place of +0.31%. The records hold no v2, but the likely path is the
second integrator's loop around the comparator, which takes other decisions when the clocks
before the step are simulated differently, and whose v2 the resonator returns during the
step's ph2. At ss_cold the state and the transfer figures were unchanged. A change to the
clocks before the step, a coarser step there or fewer of them, can move the transfer figures in
the same way, so neither was taken.

A 47 ps maximum step in the sampler simulation of the model and agree benches cuts it from
79,761 to 42,128 points at tt. The model takes only k2 and k3 from it, and these moved from
-1.05e-6 and -2.46e-6 to -3.51e-6 and -1.52e-5 at tt, against -1.08e-6 and -2.15e-6 at a
10 ps step, and from -1.33e-6 and 1.34e-5 to 1.09e-5 and 2.55e-5 at ss_cold. These runs went
through the model bench's ngspice runner (build/run_time/blocks, samp_tt_10p, samp_tt_20p,
samp_tt_47p, samp_ss_cold_20p and samp_ss_cold_47p), and the 20 ps run at ss_cold gives the
same k2 and k3 as the model bench's run build/run_lead/model_r24 in the lead's work tree. The
model's own figures did not move beyond their spread: with that run's ss_cold parameter files
and each of these k2 and k3 pairs, sndr_wide lay between 58.00 and 58.35 dB and the triangular
mean was the same (build/run_time/model_k). The printed k2 and k3 did move beyond the step's
spread, so the sampler keeps 20 ps in both benches.

The same runs show why the sampler bench itself keeps 20 ps. At 47 ps its SFDR read 117.8 dB
in place of 131.6 dB at tt (131.4 dB at 10 ps) and 111.3 in place of 121.5 dB at ss_cold, and
the terminal stress read 1.0124 in place of 1.0131 at tt (1.0135 at 10 ps) and 1.0162 in place
of 1.0169 at ss_cold. Both rows keep wide margins or stand out of reach, but the figures moved
beyond the step's spread.

Sign-off of b0d05ad
-------------------

``time .ci/run`` on a fresh clone of commit b0d05ad, with an empty HOME and CI=true, took 47.9
minutes of wall time and 361.4 CPU-minutes (358.6 user, 2.8 system). The modulator's spec check
took 39.2 minutes and its three faults 8.3 minutes. The settling bench's change above saves about
300,000 time points, but the run is longer than that of 53e5866, because the OTAs now hold their
replica and load-diode units (the first OTA's copy and pfet-load diode grew from 4 and 5 units to
16 and 18), the first OTA's Miller capacitors are ten MIM units a side, and the noise deck runs a
second, per-device noise analysis. The lead's documentation edits and two pytest runs shared the
machine during it. The 30 minutes are not reached.

The run's own folder (build/signoff/quivra in that clone) was read afterwards for each ngspice
log's time points and analysis time. The analysis times add up to 534 minutes against 361
CPU-minutes, so they carry the machine's load, most of all in the agree bench, whose eight runs
start together with four ngspice processes each.

=================================== ====== ============ ===================
bench, in the run of b0d05ad        runs   time points  analysis time, min
=================================== ====== ============ ===================
mod_dc                              16     1,270,303    120.5
agree, whole modulator              8      640,275      93.1
agree, block simulations            48     1,718,854    140.4
model, block simulations            40     1,278,749    72.8
resonator fault (model x 4)         40     1,278,844    38.7
power fault (mod_dc at tt, wide)    1      80,697       7.2
sampler                             12     953,183      25.5
int1_settle                         4      345,635      22.9
ota1_loop and ota2_loop             16     470,694      12.6
=================================== ====== ============ ===================

Whole-modulator and block runs of this session
----------------------------------------------

Three changes followed, each measured with ``signoff sim`` on one thread under ``/usr/bin/time``
with four to eight other runs on the machine (build/run_time2 in the lead's work tree). CPU is
user time of the whole command.

- Parallel units as one device. The bias, replica and copy units that sit in parallel in both
  OTAs and the bias block (up to 18 in a group) are now one kit device each with mult equal to m,
  which carries the mismatch of their whole area, so 138 MOSFET instances became 22. mod_dc at tt
  in wide mode took 436.5 s before and 325.9 s after (base_mod, merge_mod) with the same bitstream,
  79,317 and 79,319 time points and power 4.8435 and 4.8436 mW. Both loop benches together at tt
  in wide mode took 78.7 s and 57.2 s (base_loop, merge_loop) and printed the same figures to every
  digit. The mismatch samples are new draws, because the devices are fewer.
- The agree bench runs its model at a dc input, so it no longer simulates the sampler. Its model
  takes sampler_k2 and sampler_k3 as zero, since at a dc input they add only the constant
  k2 u^2 + k3 u^3 to the sampled input (-1.05e-6 per volt and -2.46e-6 per square volt at tt in
  the model bench run model_tt). For a while the bench also left out the noise deck and ran its
  model without thermal noise; agree at tt in wide mode then took 500 CPU-s and 338 s of wall time
  (agree_tt1), of which the comparator, both OTA loops and the integrator programme took 45, 30,
  22 and 56 s of analysis time. That model agreed within 0.62% FS in place of 0.085% FS, so the
  noise deck came back (doc/notes, agreement with a noiseless model).
- mod_dc uses trapezoidal integration in place of gear. The table gives the four runs against the
  fresh-clone run of b0d05ad, whose circuit is the same at nominal (trap_mod, trap_ss_cold_0,
  trap_ss_hot_0, trap_ff_hot_1).

===================== ============= ============= =============== =============== ============= =============
run                   points, gear  points, trap  bitstream mean  triangular mean power mW      CPU s, trap
===================== ============= ============= =============== =============== ============= =============
tt, wide              79,317        53,197        0.25 / 0.2578   0.2490 / 0.2486 4.8435/4.8479 254
ss_cold, narrow       85,745        61,759        0.2422 / 0.2422 0.2498 / 0.2498 2.7336/2.7295 298
ss_hot, narrow        82,305        59,007        0.2422 / 0.25   0.2500 / 0.2500 2.8136/2.8143 278
ff_hot, wide          73,176        53,089        0.2422 / 0.2422 0.2487 / 0.2487 5.3164/5.3284 236
===================== ============= ============= =============== =============== ============= =============

Each pair is gear then trap. The bitstreams differ by at most two decisions of 256, as the
tolerance runs above did, and power by at most 0.23%. Start-up is the same in every run.

A maximum step of 1 ns in place of 0.5 ns was tried on the gear deck at tt in wide mode
(step1n_mod) and not taken: it saved 5,100 points, all of them long steps between edges, and no
CPU time (326 s), and moved the bitstream by two decisions.

The model bench at tt took 603 CPU-s and 231 s of wall time (model_tt). Its analysis times were
114 s for the sampler, 82 and 60 s for the integrator programme (narrow, wide), 52 and 38 s for the
noise deck, 51 and 28 s for the first OTA's loop, 35 and 25 s for the second's and 44 s for the
comparator, and each of its ten ngspice runs spent about 8 s more in reading the netlist and the
kit's models.

Sign-off of ed10972
-------------------

``time .ci/run`` on a fresh clone of commit ed10972, with an empty HOME and CI=true, took 35.8
minutes of wall time and 266.8 CPU-minutes (264.4 user, 2.4 system). The modulator's spec check
took 29.3 minutes and its three faults 6.1 minutes, and the sampler's configuration ran beside
them. Only documentation edits shared the machine. A fresh-clone run of commit 8d92907, whose
circuit, benches and code are those of ed10972, gave the same figures digit for digit in 34.8
minutes and 254.7 CPU-minutes (spec check 27.7 minutes, faults 6.6 minutes). An earlier run of commit 9fcdee3, with the
agree bench's model still without noise and the first OTA's loads all under feedback, took 39.4
minutes and 264.1 CPU-minutes, and other simulations shared the machine during its faults.

Each ngspice log of the ed10972 run (build/signoff/quivra in that clone) was read for its time
points and analysis time. The analysis times add up to 386 minutes against 267 CPU-minutes.

=================================== ====== ============ ===================
bench, in the run of ed10972        runs   time points  analysis time, min
=================================== ====== ============ ===================
agree, block simulations            40     1,085,520    87.8
mod_dc                              16     885,183      83.6
model, block simulations            40     1,278,491    68.6
agree, whole modulator              8      453,425      58.3
resonator fault (model x 4)         40     1,278,582    28.3
sampler                             12     953,183      27.2
int1_settle                         4      345,578      18.5
ota1_loop and ota2_loop             16     470,563      9.6
power fault (mod_dc at tt, wide)    1      54,546       3.6
=================================== ====== ============ ===================

The 30 minutes and 200 CPU-minutes are not reached. The rows fix 24 whole-modulator transients
(mod_dc at four corners in both modes and over eight samples, agree at four corners in both
modes) and the power fault's one, each 4 to 5 CPU-minutes with trapezoidal steps (236 to 298 s
in the runs above), so about 110 CPU-minutes. The model bench's ten block simulations take about 10 CPU-minutes a corner
(build/run_time2/model_tt), and the resonator fault repeats them at every corner, so 80
CPU-minutes. The agree bench repeats five of them for its own corner and mode, and the
sampler's rows run the sampler bench twelve times in each of the two configurations at the
20 ps step that its figures need. What remains to cut is in these repeated block simulations,
which no bench may share with another.


First integrator settling over a sequence
-----------------------------------------

int1_settle now runs one transient a corner of about 2.7 us: 30 clocks of start-up and clear,
three blocks of 16 clocks on the normal clock, one under each reference source, and a block of
16 clocks with 50 ns phases for the settled sizes. At ss_hot with three runs side by side it took
947 s with a 20 ps maximum step, 529 s with 50 ps and 385 s with 100 ps (build/signoff/t02, t05
and t10.sim.int1_settle in the lead's work tree). The worst settling read 10.602, 10.605 and
10.603 ns with the end of a phase at ph2t's 50% fall, and 7.857, 7.919 and 7.952 ns with 25 ohm
and 100 pF. The deck takes 50 ps, so the bench costs about 35 CPU-minutes over the four
corners, against 18.5 for the two single steps that it replaces.

Sign-off of 6687849
-------------------

``time .ci/run`` on a fresh clone of commit 6687849, with an empty HOME and CI=true, took 67.3
minutes and 503.5 CPU-minutes (500.2 user, 3.3 system). The modulator's spec check took 3371 s
and its faults 616 s. Each ngspice log of the run (build/signoff/quivra in that clone) was read
for its time points and analysis time, which add up to 744 minutes against 503.5 CPU-minutes,
because the agree bench's runs share the machine four times over.

=================================== ====== ============ ===================
bench, in the run of 6687849        runs   time points  analysis time, min
=================================== ====== ============ ===================
agree, whole modulator and blocks   48     1,539,303    289.8
mod_dc                              16     885,768      155.3
model, block simulations            40     1,278,568    138.6
sampler                             12     953,183      53.7
resonator fault (model x 4)         40     1,278,654    47.9
int1_settle                         4      266,363      36.4
ota1_loop and ota2_loop             16     470,649      15.6
power fault (mod_dc at tt, wide)    1      54,590       6.4
=================================== ====== ============ ===================

mod_dc, the model's block simulations and the sampler took the same time points as in the run
of ed10972 to within 0.1%, and 1.7 to 2.0 times its analysis time, so the cores of this session's
machine are slower than those of the earlier one. The new settling bench is the only added cost.
