Corner records
==============

These are the corner runs that the design review names, each run once and kept here with
its figures. The sign-off itself repeats the rows of the specification at every corner on
each landing. Figures are from the schematic unless the sampler is named as extracted.

Switch resistance (R1, R2)
--------------------------

``make ron`` sweeps each switch kind over its node's range with 20 mV across it, in single
device operating points, and writes tools/tables/ron_tt.csv, ron_ss_cold.csv and
ron_ss_hot.csv. The tables in the repository are that command's output. The switch sizes
have not changed since.

=================================== ============ ======== ======== ======== ==========
Switch                              Node range   tt       ss_cold  ss_hot   Budget
=================================== ============ ======== ======== ======== ==========
bootstrapped input, 20 um           0.65-1.15 V  51       52       72       100 ohm
nfet at vcmi, 20 um                 0.3-0.5 V    48-63    49-75    68-97    100 ohm
vrefn nfet, 30 um                   0.6-0.7 V    52-70    72-139   85-130   150 ohm
vrefp pfet_01v8_lvt, 72 um          1.1-1.2 V    97-116   104-134  118-140  150 ohm
lvt transmission gate, 5 and 10 um  0.5-1.3 V    216-758  228-1606 334-1103 none
=================================== ============ ======== ======== ======== ==========

Every switch in a settling path is inside its budget at every corner. The transmission
gate has no budget because it refreshes the CMFB capacitors and samples v1 and v2 onto
small capacitors only.

Comparator (R9, R15)
--------------------

The comparator bench at the four corners (run build/run_main/comp_corners), with the clock
generator driving the latch. Delays are from the rising clk over overdrives of 1 to 250 mV.
The hysteresis search steps by 0.1 mV.

======== ============= ============= ===================
Corner   Delay min, ns Delay max, ns Hysteresis, mV
======== ============= ============= ===================
tt       1.187         1.438         below the 0.1 step
ss_cold  1.429         1.867         below the 0.1 step
ss_hot   1.525         1.856         below the 0.1 step
ff_hot   1.027         1.224         below the 0.1 step
======== ============= ============= ===================

The decision is valid within 1.87 ns of the rising clk, inside the 2 ns budget, and stays
valid for the half period before the falling clk on which the output register takes it.
The crossings in doc/crossings.rst shorten the fastest delay to 0.90 ns.

First integrator settling (R4, R18, R22, R31)
---------------------------------------------

int1_settle in wide mode at the four corners, from the fresh-clone CI run of commit 6687849
(folders build/signoff/quivra/spec/int1_settle of that clone). Each block of 14 steps of 0.25 V
and 0.5 V of both signs, from v1 at 0, plus or minus 0.25 V and plus or minus 0.5 V, runs once
under each source of the references and vcm. Each step's settling is taken to 0.5% of its settled
size from the block with 50 ns phases. The rested column is the same steps in that block, from a
settled start with recovered references, and the error column the largest error left where ph2t
begins to fall.

======== ============== ========== ================ ========== ============ ==========
Corner   25 ohm, 100 pF 10 ohm, ns 10 ohm, 100 pF   Rested, ns Error at end Transfer
         ns                        ns
======== ============== ========== ================ ========== ============ ==========
tt       7.54           7.27       7.02             7.02       0.24%        +4.10%
ss_cold  8.71           6.98       6.19             6.20       0.28%        +3.38%
ss_hot   8.79           8.77       8.33             8.36       0.31%        +3.68%
ff_hot   7.63           6.89       6.75             6.72       0.24%        +4.89%
======== ============== ========== ================ ========== ============ ==========

Every step settles within the specification's 9 ns under every source, the slowest at ss_hot
with 0.21 ns to spare. With 25 ohm and 100 pF the slowest steps are the half steps with zero
input, which take the whole DAC charge, because that line recovers with a 2.5 ns time constant.
The transfer column is the largest excess of a settled step, less the resonator's return, over
Cs1/Ci1 times the sampled input less the DAC level. It is 3.4 to 4.9% high because the extracted sampler has 57 fF between the plates of
each 1.5 pF Cs1 unit beside the MIM device, which the schematic Ci1 does not carry since it is
not drawn. The model takes the measured transfer as its a1 and b1.

Second-stage current (R5, R16)
------------------------------

The second stage's current against nominal (550 uA per side wide and 275 uA narrow in the
first OTA, 130 uA in the second), in the phase farther from 1, from the same sign-off run
(folders build/signoff/quivra/spec/ota1_loop and ota2_loop).

======== ============== ============== ============== ==============
Corner   First, narrow  First, wide    Second, narrow Second, wide
======== ============== ============== ============== ==============
tt       1.060          1.019          1.050          1.047
ss_cold  1.022          0.962          1.058          1.038
ss_hot   1.038          0.995          0.991          1.007
ff_hot   1.077          1.051          1.088          1.079
======== ============== ============== ============== ==============

Over 8 mismatch samples at tt (``make ota-mismatch``, run build/run_ota/mismatch) the ratio
spans 0.881 to 1.201, one sample of the second OTA in narrow mode 0.1% outside the 20% band.

Phase margin by transient step (R6)
-----------------------------------

Not done. A transient step cross-check of each OTA's phase margin at ss_cold and ff_hot was
attempted (build/run_ota/step), but the step did not fall inside the bench's ph2
measurement window and gave no figure. It stands on the pending list.

Whole-modulator run time (R10)
------------------------------

ngspice's analysis time of one mod_dc run (257 clocks after the ramp and clear, one thread),
from the sign-off run of commit a4a096a with 7 runs sharing 8 cores:

======== ======== ========
Corner   Narrow   Wide
======== ======== ========
tt       313 s    307 s
ss_cold  312 s    283 s
ss_hot   278 s    272 s
ff_hot   290 s    304 s
======== ======== ========

The slowest case the review names, ss_cold in narrow mode, takes 5.2 minutes.

Start-up over mismatch
----------------------

In the first transistor cut's sign-off run one mismatch sample of mod_dc took 7.5 us to start.
In the sign-off run of commit a4a096a the eight mismatch samples at tt in wide mode start in
2.02 to 2.08 us, against 2.04 us for the nominal run, and their bitstream means are within
0.78% of full scale (folders build/signoff/quivra/spec/mod_dc/tt_mode_1_sample_1 to 8). The
start-up figure runs from the start of the supply ramp to the first toggle of the bitstream
once both integrators' output common modes stay inside 50 mV of vcm. Clear is released 0.97
us after the 1 us ramp, and every corner and sample starts within two to four clocks of that.
The narrowest common mode is the second integrator's at ss_cold in narrow mode, which
averages 0.851 V over the last quarter of the run, 1 mV inside the band.

Model parameters (R7, R8, R9)
-----------------------------

The model bench measures the loop's parameters on the blocks at each corner and runs the
model in both modes. The figures are from the fresh-clone CI run of commit b4fdf98, read from
each corner's params_narrow.txt and params_wide.txt in its model run folder. The noise per
clock is the .noise estimate of kT/C on Cs1 and the first OTA's noise held on Ci1, input
referred. The comparator's hysteresis is below its bench's 0.1 mV step at every corner.

======== ============== ============ ============ ============ ============ ==========
Corner   Mode           a1           g            OTA1 gain    Noise/clock  Peak SNDR
======== ============== ============ ============ ============ ============ ==========
tt       narrow         0.519        -7.0e-5      67.9 dB      0.187 mV     79.9 dB
tt       wide           0.519        0.00660      66.3 dB      0.188 mV     57.8 dB
ss_cold  narrow         0.517        -6.1e-5      69.7 dB      0.337 mV     77.0 dB
ss_cold  wide           0.516        0.00692      69.2 dB      0.492 mV     58.0 dB
ss_hot   narrow         0.516        -1.2e-4      68.2 dB      0.188 mV     80.4 dB
ss_hot   wide           0.516        0.00692      66.3 dB      0.209 mV     58.2 dB
ff_hot   narrow         0.521        -8.7e-5      65.5 dB      0.244 mV     78.3 dB
ff_hot   wide           0.521        0.00636      63.0 dB      0.247 mV     58.0 dB
======== ============== ============ ============ ============ ============ ==========

a1 sits 3 to 4% above Cs1/Ci1 = 0.5 because the extracted Cs1 carries about 57 fF of wiring
per unit beside its MIM device. The noise per clock is largest at ss_cold, where the first
OTA's weak-inversion input pair has its highest gm and so its widest noise bandwidth. The
first integrator's full step transfers within 0.12% of its small-step gain at every corner,
and v1 saturates at 1.68 to 1.88 V differential, well above the 0.78 V that the loop needs at
-3 dBFS.
