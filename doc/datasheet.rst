Quivra datasheet
================

Quivra is a fully differential, second-order, single-bit switched-capacitor delta-sigma
modulator on SKY130 1.8 V devices, for the baseband of a multistandard receiver. Two
delaying integrators sample on phase 1 and integrate on phase 2, each with a feedback DAC
that shares its sampling capacitor, so a1 = b1 = Cs1/Ci1 = 0.5 and a2 = b2 = Cs2/Ci2 = 0.5.
A StrongARM comparator resolves the second integrator's output on the rising clock, its SR
latch holds the decision through the next phase 2, where it drives both DACs, and the
control logic registers it on the falling clock as the bitstream.

Full scale is 0.5 V differential, set by the references vrefp = 1.15 V and vrefn = 0.65 V
around vcm = 0.9 V. The input is sampled through bootstrapped switches onto Cs1 = 3 pF per
side, and no terminal pair of any device is meant to see more than the supply.

Modes
-----

One pin selects between two speeds of the same loop.

============ ========== ====== ======== ================================ =================
Mode pin     Clock      OSR    Band     First integrator                 Resonator
============ ========== ====== ======== ================================ =================
0, narrow    25.6 MHz   128    100 kHz  first OTA at 3/7 of wide         off, Cg discharged
1, wide      44.8 MHz   32     700 kHz  first OTA at full current        on, g = 0.0064
============ ========== ====== ======== ================================ =================

In wide mode a capacitor Cg (38 fF per side) samples v2 on phase 1 and returns it with
inverted sign into the first integrator on phase 2, which places a noise zero at about 0.58 of
the band edge. In narrow mode the same zero would fall outside the band, so the resonator's
switches are held off. Lowering the first OTA's currents to 3/7 of the wide mode's in narrow
mode is what sets this design apart from a single-mode modulator. The slower clock leaves the first integrator twice
the settling time, and at tt the whole modulator draws 3.01 mW in narrow mode against 5.32 mW
in wide mode (the fresh-clone CI run of 6687849).

Pins
----

============== ========= =====================================================================
Pin            Direction Description
============== ========= =====================================================================
vinp, vinn     in        analog input, common mode vcm, 0.25 V per side at full scale
vrefp, vrefn   in        references, 1.15 V and 0.65 V, each from at most 10 ohm with or without
                         100 pF of decoupling, or from 25 ohm with 100 pF
vcm            in        0.9 V, input common mode and output common mode of both OTAs, from a
                         source as for the references
iref           in        10 uA bias current flowing into the pin
clk            in        25.6 or 44.8 MHz, 50% duty, phase 1 while high and phase 2 while low
mode           in        1 selects wide (OSR 32), 0 selects narrow (OSR 128), asynchronous
rst_n          in        active low, asynchronous assertion
dout           out       bitstream, 1 for a positive decision, from the output register
ready          out       high once the clear sequence has ended
vdda, vssa     supply    integrators, OTAs, bias, sampler
vddd, vssd     supply    clock generator, comparator, switch drivers, control logic
============== ========= =====================================================================

Operating conditions are 1.71 to 1.89 V and -40 to 85 C. The sign-off corners are tt
(1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 85 C) and ff_hot (1.89 V, 85 C).
Every bench feeds vrefp, vrefn and vcm through 25 ohm with 100 pF per line. The settling bench
also feeds them from 10 ohm with and without 100 pF, and the first integrator's settling holds
under all three.

Timing
------

The comparator resolves v2 at each rising clk, where phase 1 begins. Its decision settles
0.90 to 1.87 ns after that edge over the corners and crossings, and the control logic's output
register takes it at the next falling clk, about half a period later. dout therefore changes
just after each falling clk and is stable at the rising clk, which is where a receiver should
take it. Each bit is the decision made on v2 as it stood at the end of the previous phase 2.
The delay after the falling clk is read from the whole-modulator runs, in which the logic runs
event-driven with 0.6 ns from its clock to its outputs and the kit buffer at transistor level
adds the rest.

=========================== =========================================================
Event                       Timing
=========================== =========================================================
decision after rising clk   0.90 ns (ff, -40 C, 1.89 V) to 1.87 ns (ss_cold)
dout after falling clk      0.83 ns (ff_hot) to 1.05 ns (ss_cold), 50 fF load
dout valid                  from its change after the falling clk to the next one
read dout                   at the rising clk
=========================== =========================================================

rst_n clears the logic at once and holds both integrators in clear. Its release is taken by
two falling clk edges, and clear is then held for 23 clocks in narrow mode and 40 in wide
mode, about 0.9 us in either. ready rises one clock after clear ends. Clear opens the phase 2
transfer switches, ties both summing nodes to vcmi, shorts each integrator's outputs and holds
Cg discharged, so each OTA keeps its integrating feedback.

A change on the mode pin passes through a two-flop synchroniser. The logic then asserts clear
and drops ready on the same falling clk, moves the bias select and the resonator enable one
clock later, while clear is asserted and ready is low, and runs the new mode's clear length
before ready rises again. The bench clock must be at the new mode's frequency by the end of
that clear. A change during a clear restarts the count. Bits taken while ready is low are not
valid.

Control logic
-------------

quivra_control is synthesisable SystemVerilog (rtl/quivra_control.sv) and goes through the
stock OpenROAD flow on sky130hd, described with its constraints in doc/control_flow.rst. In
the whole-modulator runs its synthesised netlist runs event-driven in Icarus through
ngspice's d_cosim, and each output reaches the analog blocks through a sky130_fd_sc_hd__buf_2
at transistor level.

============== ========= ===========================================================
Port           Direction Description
============== ========= ===========================================================
clk            in        bench clock; every register takes the falling edge
rst_n          in        asynchronous reset, released through two registers
mode           in        asynchronous, through a two-flop synchroniser
decision       in        the comparator's SR latch output
clear_n        out       to the clock generator, low while the integrators are cleared
bias_wide      out       to the bias block, 1 for the first OTA's full current
resonator_on   out       to the clock generator, enables the resonator's phases
dout           out       the output register
ready          out       high once the clear sequence has ended
============== ========= ===========================================================

Blocks
------

================== =====================================================================
Cell               Contents
================== =====================================================================
quivra_sampler     bootstrapped input switches on ph1d, Cs1 = 3 pF per side, top plates to
                   vcmi on ph1, drawn by layout/sampler.py
quivra_refswitch   DAC switches from vrefp (pfet_01v8_lvt) and vrefn (nfet_01v8) to the
                   sampling capacitors' plates on ph2d, gated by the decision
quivra_ota1        two-stage Miller OTA, pfet_01v8_lvt input pair at vcmi, switched-capacitor
                   CMFB on both stages, first-stage reference from a replica of the
                   second-stage nfet; makes its own tail, load, replica and pfet-load
                   levels from one bias current
quivra_ota2        the same topology sized for Cs2 = 0.5 pF and Ci2 = 1 pF
quivra_bias        mirrors of iref, one sink current per OTA, vcmi, and the switch that
                   halves the first OTA's current in narrow mode
quivra_comparator  StrongARM latch with an nfet_01v8_lvt pair, SR latch and output drivers
quivra_clockgen    non-overlapping ph1 and ph2, delayed ph1d and ph2d, transfer phase, clear,
                   resonator phases and the comparator's latch clock
quivra_control     mode synchroniser, clear sequence, output register and ready
================== =====================================================================

The integrator levels (quivra_integrator1, quivra_integrator2) hold the integrating
capacitors, the phase 2 transfer switches, the clear switches and, in the first integrator,
the resonator. The design notes in doc/notes give each block's sizing and each design failure
met, with its cause and fix.

Results
-------

Every transistor figure is from ngspice. The bootstrapped sampler with its sampling
capacitors is drawn and simulated extracted (capacitance only), and every other analog block
is its schematic with junction areas and estimated wire loads. The SNDR rows come from the
real-number model (model/quivra_model.sv), whose parameters the model bench measures at each
corner on the same blocks: a1, b1, g, a2 and b2 with their signs from an integrator bench,
the OTAs' gains as integrator leak, the first integrator's half and full step gains and its
clipping, the comparator's hysteresis with a 10 mV offset budget, the sampler's harmonics, and
thermal noise. The comparator bench finds its trip points on a staircase whose finest step is
0.1 mV, and the hysteresis is below that step at every corner, so the model takes the step
(0.1 mV) as an upper bound of the hysteresis. Thermal noise is a .noise estimate, because ngspice's devices are silent in
transient and it has no periodic noise analysis: kT/C of Cs1 at the corner's temperature
plus the first OTA's noise held on Ci1 at the end of phase 2, with both references at their
own levels (First OTA noise has the per-device summaries), injected into the model as a
seeded white sequence. Peak SNDR is taken over -12 to -1 dBFS in 0.5 dB steps with a tone
near a third of the band (31 kHz narrow, 227 kHz wide), a Hann window, the mean subtracted,
and DC with its two leakage bins excluded.

Terminal stress is not met. The largest voltage across any terminal pair in the sampler and
the reference switches reaches about 1.02 vdd, where nodes inside the sampler dip below vssa
at the switch's turn-on and turn-off and the reference switch's gate multiplexer rises above
vddd when the decision moves. The stretch row's 80 dB in narrow mode is reached at ss_cold and
ss_hot and missed at tt (79.8 dB) and ff_hot (78.4 dB) in the fresh-clone CI run of 6687849.

.. include:: results.rst

Plots
-----

Every plot is made by tools/plots.py (``make plots``) from the run named in its footer.

.. image:: plots/sndr_ss_cold.png

Model peak SNDR against input level in both modes at ss_cold, the corner with the lowest
narrow-mode peak in that run.

.. image:: plots/spectrum_narrow.png

.. image:: plots/spectrum_wide.png

The model's output spectrum at each mode's peak level at the same corner.

.. image:: plots/int1_settle_ss_hot.png

The first integrator's settling error in wide mode at ss_hot, the corner with the longest
settling, for 14 steps of 0.25 V and 0.5 V of both signs under each reference source, against
each step's settled size from a run with 50 ns phases (the fresh-clone CI run of 6687849).

.. image:: plots/mod_dc_tt_wide.png

The whole modulator with the control logic in wide mode at tt with a 0.125 V differential DC
input, from the end of clear. The running mean of the bitstream settles at 0.25 of full scale.

.. image:: plots/sampler_layout.png

The drawn sampler (layout/plot.py from build/gds/quivra_sampler.gds, 346 x 63 um). Cs1 is
one row of MIM units ordered dummy, P, N, N, P, dummy between the two bootstrapped switches,
each of whose nfets on the boosted node sits in an isolated p-well inside deep n-well.

.. image:: plots/control_layout.png

quivra_control routed by the stock flow on sky130hd (80 x 80 um die).
