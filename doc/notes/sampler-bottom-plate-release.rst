Bottom plate release in the bootstrapped switch
===============================================

The boost capacitor's bottom plate (cbotp, cbotn) was first released by ph1d_b, at the
same edge that starts the boost. While gp charged from the capacitor's top plate, the
floating bottom plate followed the top plate down to -0.27 V before the bottom-plate
switch could lift it to the input. The ngp pull-down, whose gate is ph1d, then saw about
1.93 V from gate to source (build/run_sampler_plain).

A skewed inverter from ph1d was tried next to release the plate later. Its weak pull-down let
the Miller kick of ph1d through, and holdp reached 1.98 V and -0.18 V, which gave stress
ratios of 1.158 and then 1.101 in build/run_sampler.

The release now comes from a current-starved inverter (a 0.42/0.3 um nfet with its gate on
vdda in series with the switching nfet) loaded by a 3 x 3 um MIM capacitor, and the
discharge switch is 12 um wide. The plate is released about 0.5 ns after ph1d rises, the
bottom plate stays above -0.05 V at tt, and holdp stays within 14 mV of the rails.
