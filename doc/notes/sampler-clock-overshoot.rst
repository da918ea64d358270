Terminal stress from clock overshoot
====================================

With the bootstrapped switch and the reference switch logic fixed, the sampler bench gives
a stress ratio of 1.019 at tt, 1.025 at ss_cold and 1.019 at ss_hot (build/run_sampler/iter).
The largest pairs are on devices whose gate or source is a phase line from the clock
generator, against vssa. ph1, ph1d, ph1d_b, ph2d and ph2d_b overshoot vddd by 25 to 45 mV
through the Miller capacitance of their output drivers at each edge (ph1d_b reaches
1.834 V at tt), and every device gated by them sees that overshoot against its source or
body. The reference switch muxes pass the overshoot of ph2d_b on to their outputs.

The bootstrapped nodes themselves stay within about 1.3% of vdd (ngp is kicked about 20 mV
above vdda when ph1d rises). The capacitor and gate-source pairs of the boosted devices stay
below 0.82 vdd.

The limit of the specification (no terminal pair above vdd) is therefore not met. No change
inside the sampler can remove an overshoot that arrives on the phase lines, so the remedy lies
in the clock generator's output stage. No remedy has been simulated yet.

The clock generator's drivers have since been changed, as described in Clock driver overshoot.
