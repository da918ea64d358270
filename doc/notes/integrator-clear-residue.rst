Integrator state left after a short clear
=========================================

The first integrator bench of the model cleared both integrators for two clocks between its
segments. In wide mode at ss_cold (build/run_params/ic_ss_cold_1) a first-integrator output
of +0.50 V fell only to +0.24 V in those two clocks, and one at saturation to +0.25 V. During
clear both outputs fell together, from 1.16 and 0.66 V to 0.49 and 0.23 V, so the output
common mode sat about 0.5 V below vcm while Ci1 discharged. The cause has not been traced
further. A segment that relied on starting from zero then started from a quarter of a volt.

The bench now brings v1 and v2 back near zero with its own steps between segments, and clears
only at start-up and between the two saturation segments, where the starting state does not
matter. The fits take the measured state at the start of each cycle, so a residue does not
bias them. The modulator itself is cleared for many clocks at power-up. A clear sequence of
two or three clocks on a mode change would leave the loop with a start state of this size.

The mechanism is traced in the note on the common-mode excursion at a mode change, under
Clear from a held state.
