Quivra datasheet
================

Quivra is a fully differential, second-order, single-bit switched-capacitor delta-sigma
modulator on SKY130 1.8 V devices, for the baseband of a multistandard receiver. Two
delaying integrators sample on phase 1 and integrate on phase 2, each with a feedback DAC
that shares its sampling capacitor, so a1 = b1 = Cs1/Ci1 = 0.5 and a2 = b2 = Cs2/Ci2 = 0.5.
A StrongARM comparator resolves the second integrator's output on the rising clock, and its
latched decision drives both DACs in the next phase 2.

The narrow mode clocks at 25.6 MHz and resolves 100 kHz at OSR 128 with the first OTA at
half current. The wide mode clocks at 44.8 MHz and resolves 700 kHz at OSR 32, and adds a
resonator (Cg = 38 fF per side, g = 0.0064) that returns v2 into the first integrator and
places a noise zero inside the band. Full scale is 0.5 V differential, set by the bench
references vrefp = 1.15 V and vrefn = 0.65 V around vcm = 0.9 V.

Every figure below is from ngspice. The bootstrapped sampler with its sampling capacitors is
drawn and simulated extracted (capacitance only), and every other block is simulated as its
schematic with junction areas and estimated wire loads. The real-number model does not exist
yet, so no SNDR figure is given.

Pins
----

============== ========= =====================================================================
Pin            Direction Description
============== ========= =====================================================================
vinp, vinn     in        analog input, common mode vcm, 0.25 V per side at full scale
vrefp, vrefn   in        references, 1.15 V and 0.65 V
vcm            in        0.9 V, output common mode of both OTAs
iref           in        10 uA bias current flowing into the pin
clk            in        25.6 or 44.8 MHz, 50% duty, ph1 while high and ph2 while low
mode           in        1 selects wide (OSR 32), 0 selects narrow (OSR 128)
rst_n          in        active low, clears both integrators
dout           out       bitstream, 1 for a positive decision, valid from 1.9 ns after the
                         rising clk at ss_cold until the next rising clk
ready          out       high while clear is not asserted (the complement of the clear drive
                         until the control logic exists)
vdda, vssa     supply    integrators, OTAs, bias, sampler
vddd, vssd     supply    clock generator, comparator, switch drivers
============== ========= =====================================================================

Operating conditions are 1.71 to 1.89 V and -40 to 85 C. The sign-off corners are tt
(1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 85 C) and ff_hot (1.89 V, 85 C).

Blocks
------

================== =====================================================================
Cell               Contents
================== =====================================================================
quivra_sampler     bootstrapped input switches on ph1d, Cs1 = 3 pF per side, top plates to
                   vcmi on ph1
quivra_refswitch   DAC switches from vrefp (pfet_01v8_lvt) and vrefn (nfet_01v8) to the
                   sampling capacitors' plates on ph2d, gated by the decision
quivra_ota1        two-stage Miller OTA, pfet_01v8_lvt input pair at vcmi (0.42 V),
                   switched-capacitor CMFB on both stages, first-stage reference from a
                   replica of the second-stage nfet
quivra_ota2        the same topology sized for Cs2 = 0.5 pF and Ci2 = 1 pF
quivra_bias        mirrors of iref, vcmi, replica levels, and the mode switch that halves
                   the first OTA's currents in narrow mode
quivra_comparator  StrongARM latch with an nfet_01v8_lvt pair, SR latch and output drivers
quivra_clockgen    non-overlapping ph1 and ph2, delayed ph1d and ph2d, transfer phase, clear,
                   resonator phases and the comparator's latch clock
================== =====================================================================

The integrator levels (quivra_integrator1, quivra_integrator2) hold the integrating
capacitors, the ph2 transfer switches, the clear switches and, in the first integrator, the
resonator. Clear opens the transfer switches, ties both summing nodes to vcmi and shorts each
integrator's outputs, so each OTA keeps its integrating feedback. The design notes in
doc/notes give each block's sizing, and each design failure met with its cause and fix.

Performance at the typical corner
---------------------------------

Terminal stress is not met. The largest voltage across any terminal pair in the sampler and
the reference switches reaches 1.017 vdd at tt and 1.024 vdd at ss_cold, where a node inside
the sampler dips below vssa at the switch's turn-on and turn-off and the reference switch's
gate multiplexer rises above vddd when the decision moves.

The table is filled from the sign-off run named in the README, which gives the run of every
figure. Limits are the specification's.

.. include:: results.rst

Plots
-----

The plots are made by tools/plots.py from the records of the runs named in their titles.

.. image:: plots/mod_dc_tt_wide.png

The whole modulator in wide mode at tt with 0.125 V differential DC input, from the end of
clear. The running mean of the bitstream settles at 0.25 of full scale.

.. image:: plots/sampler_layout.png

The drawn sampler (layout/plot.py from build/gds/quivra_sampler.gds, 346 x 63 um). Cs1 is
one row of MIM units ordered dummy, P, N, N, P, dummy between the two bootstrapped switches,
each of whose nfets on the boosted node sits in an isolated p-well inside deep n-well.
