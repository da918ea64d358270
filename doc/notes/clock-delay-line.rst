Clock generator delay line
==========================

The first delay line for ph1d and ph2d used two 0.42/0.5 um inverters. At tt and 44.8 MHz
ph1d fell 0.49 ns after ph1 and ph2d 0.53 ns after ph2, above the 0.5 ns limit, and the
non-overlap gap (0.79 ns) followed it because each side waits for the other's delayed phase.
A channel length of 0.25 um brought ph1d down to 0.198 ns at ff_hot, just under 0.2 ns.
The delay inverters now use L = 0.28 um, which keeps both delays inside 0.2 to 0.5 ns at
tt, ss_cold, ss_hot and ff_hot in the clockgen bench.
