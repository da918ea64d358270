Figures at tt from the sign-off run of commit a4a096a (``make signoff``, 2026-12-23). The
sampler is the extracted layout, and every other block is its schematic with junction areas
and estimated wire loads. The comparator and clock generator have no row of the
specification, and their figures come from the block runs named.

========================================= ============== ================ ================
Figure                                    Limit          Wide (mode 1)    Narrow (mode 0)
========================================= ============== ================ ================
Sampler SFDR, 1 Vpp at 700 kHz, extracted at least 76 dB 131.1 dB         (wide only)
Sampler terminal stress                   at most 1 vdd  1.017 vdd (unmet) (wide only)
First OTA DC gain                         at least 60 dB 66.3 dB          67.9 dB
First OTA phase margin (lower phase)      at least 55    68.7 deg         66.6 deg
First OTA common-mode margin              at least 45    94.2 deg         97.5 deg
First OTA crossover in ph2                none           174 MHz          95 MHz
First OTA second-stage current / nominal  0.8 to 1.2     1.02             1.06
First OTA supply current                  none           1.41 mA          0.73 mA
Second OTA DC gain                        at least 60 dB 65.8 dB          65.4 dB
Second OTA phase margin (lower phase)     at least 55    68.2 deg         68.1 deg
Second OTA common-mode margin             at least 45    98.7 deg         97.9 deg
First integrator settling to 0.5%         at most 9 ns   7.73 ns          (wide only)
First integrator transfer, full step      none           +3.44%           (wide only)
Bitstream mean error, 256 clocks          at most 2% FS  0.00% FS         0.78% FS
Start-up from the supply ramp             at most 5 us   2.04 us          2.07 us
Power, supplies and references            7 / 4.5 mW     4.41 mW          2.73 mW
Comparator delay from rising clk          none           1.19 to 1.44 ns  (44.8 MHz only)
Comparator hysteresis, total width        at most 10 mV  below 0.1 mV     (44.8 MHz only)
========================================= ============== ================ ================

The comparator figures are from its bench at tt (run build/run_main/comp_corners). Its delay
from the rising clk is 1.03 ns at least (ff_hot) and 1.87 ns at most (ss_cold). The 0.8 to
1.2 band on the second-stage current is the plan's budget, not a row of the specification.
The transfer error is the settled step against Cs1/Ci1 times the sampled input less the DAC
level. Figures at the other corners are in doc/corner_records.rst.
