First OTA noise
===============

The model takes the first integrator's thermal noise from two terms: kT/C of Cs1 in both
phases, and the first OTA's noise held on Ci1 at the end of ph2. The second term comes from
.noise of the integrator held in its ph2 configuration (benches/model/ota1_noise.sp), integrated
from 1 kHz to 10 GHz across Ci1 on both sides. The deck also prints ngspice's per-device
summary, and quivra.noise_summary adds the devices' shares in groups. ``make noise-summary``
runs the deck at every corner in both modes and prints the groups and the twelve largest
devices of each run.

Summaries
---------

Each figure is the noise held on Ci1 in V^2, followed by the shares of the first OTA's tail
reference chain (xref, xt1a1, xt1b1 and xmode1 in the bias block, and the tail diode xd1tail,
which now sits in the OTA), the first-stage loads (xldcp, xldcn), the input pair and the second
stage (xcsp, xcsn, xpfp, xpfn, xpcp, xpcn). The
runs were made in the lead's work tree with ``signoff sim tools/noise.toml ota1_noise``.

The first table is the deck as it was, with both references held at vcm in the ph2
configuration (runs build/noise/ss_cold_m0, tt_m0, before_ss_cold_m1, before_tt_m1 and
before_ff_hot).

======== ====== ========= ===== ===== ===== ======
corner   mode   V^2       chain loads pair  second
======== ====== ========= ===== ===== ===== ======
ss_cold  narrow 2.93e-8   75.7% 13.2% 1.3%  1.9%
ss_cold  wide   6.35e-8   83.2% 9.0%  0.8%  1.2%
tt       narrow 7.96e-9   0.1%  58.5% 18.1% 14.2%
tt       wide   8.06e-9   0.3%  55.4% 18.4% 14.7%
ff_hot   narrow 1.43e-8   0.1%  59.7% 18.2% 15.0%
ff_hot   wide   1.47e-8   0.3%  57.1% 18.5% 15.2%
======== ====== ========= ===== ===== ===== ======

At ss_cold the tail reference chain's common-mode noise reached the differential output
because the nfet plate switch to vrefn was nearly off with vrefn at vcm (doc/notes, first OTA
noise with the references at vcm). The deck now sets both references to their own levels in
the held configuration (runs build/noise/r30_ss_cold and r30_rest).

======== ====== ========= ===== ===== ===== ======
corner   mode   V^2       chain loads pair  second
======== ====== ========= ===== ===== ===== ======
ss_cold  narrow 5.26e-9   0.1%  56.8% 18.5% 14.6%
ss_cold  wide   5.49e-9   0.2%  55.3% 19.4% 13.6%
tt       narrow 9.49e-9   0.1%  58.1% 18.3% 15.4%
tt       wide   9.96e-9   0.3%  55.9% 19.0% 14.9%
ss_hot   narrow 9.04e-9   0.0%  57.8% 18.3% 15.0%
ss_hot   wide   8.93e-9   0.1%  55.1% 19.2% 14.8%
ff_hot   narrow 1.53e-8   0.1%  59.6% 18.3% 15.5%
ff_hot   wide   1.60e-8   0.3%  57.3% 18.7% 15.5%
======== ====== ========= ===== ===== ===== ======

The first-stage loads then gave 55 to 60% at every corner. They are units of 1.5/1 um with a
gm 8% above the input pair's at tt. As units of 0.5/2 um, with the load diode and the pfet-load
sink built from the same unit, the noise held on Ci1 fell by 31 to 34% (run build/noise/r24,
below). That change was withdrawn, because with the replica units moved into the OTAs the first
integrator's common mode rang at ss_cold and ss_hot (doc/notes, first OTA low-gm loads
withdrawn), so the landed design keeps the second table's figures, less what the larger Miller
capacitors of the re-centred compensation take off.

======== ====== ========= ===== ===== ===== ======
corner   mode   V^2       chain loads pair  second
======== ====== ========= ===== ===== ===== ======
ss_cold  narrow 3.58e-9   0.3%  36.8% 27.1% 20.6%
ss_cold  wide   3.57e-9   0.7%  30.6% 30.0% 20.5%
tt       narrow 6.50e-9   0.4%  38.8% 26.7% 22.0%
tt       wide   6.44e-9   1.1%  31.2% 29.5% 22.6%
ss_hot   narrow 5.91e-9   0.2%  35.7% 27.9% 22.4%
ss_hot   wide   5.60e-9   0.5%  27.8% 30.7% 23.2%
ff_hot   narrow 1.06e-8   0.3%  41.5% 26.5% 22.1%
ff_hot   wide   1.03e-8   1.0%  32.9% 29.2% 23.8%
======== ====== ========= ===== ===== ===== ======
