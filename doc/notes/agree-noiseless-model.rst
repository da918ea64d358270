Agreement with a noiseless model
================================

To save the agree bench its noise deck, its model was run for a while without thermal noise,
on the argument that the transistor transient it is set beside has none either. In the
fresh-clone CI run of commit 9fcdee3 the model's triangular-weighted mean then read 0.254845 at
ff_hot in wide mode against the transistors' 0.248668, an error of 0.62% FS, where the same
transistor run and the model with noise had agreed within 0.012% FS (fresh-clone CI run of
b0d05ad). Over the eight corners and modes the error was 0 to 0.62% FS against 0 to 0.085% FS
before.

Cause
-----

With a dc input and no noise, a single-bit second-order loop settles into a periodic pattern
whose phase and length follow the loop's parameters to the last digit, and a 256-clock
triangular mean of that pattern moves by several counts when a coefficient moves by 1e-4. The
transistor run is deterministic too, but its many small nonlinearities break such patterns up,
much as the model's noise does. The noiseless model is therefore the poorer stand-in for the
transistors, not the closer one.

Fix
---

The agree bench keeps the model's thermal noise and its noise deck. It leaves out only the
sampler simulation and sets sampler_k2 and sampler_k3 to zero, because at a dc input they add
only a constant k2 u^2 + k3 u^3 to the sampled input (-1.05e-6 per volt and -2.46e-6 per square
volt at tt, model bench run build/run_time2/model_tt in the lead's work tree), which no
triangular mean over 256 clocks can resolve.
