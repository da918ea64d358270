Bootstrapped switch turn-off order
==================================

When the bootstrapped switch opened, the gate pull-down emptied gp within about 0.15 ns,
while the boost capacitor's bottom plate was released only by the delayed discharge switch.
The top plate therefore stayed near the input plus the boost while gp was already low. At
ss_cold the top plate pfets saw 1.875 V between gp and ctopn (stress ratio 1.097), and at
ss_hot the 4 um cascode saw 1.766 V from drain to source because xoffp pulled casp down
faster than the cascode could empty gp (ratio 1.033). Both showed in
build/run_sampler/corners.

A second discharge switch on each bottom plate (xdropp, xdropn, 8 um) is now driven by ph1d_b,
so the bottom plate falls with gp and drags the top plate down with it. The cascode is 8 um,
twice the pull-down, so casp stays up while gp falls. The delayed switch still holds the
bottom plate while the boost starts. With both changes no bootstrapped node exceeds the
supply by more than the phase lines do (build/run_sampler/iter/ss_cold_2 and ss_hot_2).
