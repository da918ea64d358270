Figures at tt from the sign-off run of commit ae42ce4 (``signoff run signoff/quivra.toml``,
2026-12-22), schematic with junction areas and estimated wire loads. The comparator and clock
generator have no row of the specification, and their figures come from the block runs named.

========================================= ============== ================ ================
Figure                                    Limit          Wide (mode 1)    Narrow (mode 0)
========================================= ============== ================ ================
Sampler SFDR, 1 Vpp at 700 kHz            at least 76 dB 119.1 dB         (wide only)
Sampler terminal stress                   at most 1 vdd  1.019 vdd (unmet) (wide only)
First OTA DC gain                         at least 60 dB 65.3 dB          67.4 dB
First OTA phase margin (lower phase)      at least 55    58.6 deg (ph1)   67.4 deg (ph2)
First OTA common-mode margin              at least 45    92.2 deg         93.9 deg
First OTA loop crossover                  none           411 MHz          94 MHz
First OTA second-stage current / nominal  0.8 to 1.2     0.93             0.82
First OTA supply current                  none           1.33 mA          0.60 mA
Second OTA DC gain                        at least 60 dB 63.9 dB          63.7 dB
Second OTA phase margin (lower phase)     at least 55    59.1 deg         59.0 deg
Second OTA common-mode margin             at least 45    94.8 deg         94.2 deg
First integrator settling to 0.5%         at most 9 ns   9.91 ns (unmet)  (wide only)
Bitstream mean error, 256 clocks          at most 2% FS  0.78% FS         0.00% FS
Start-up from the supply ramp             at most 5 us   2.04 us          2.07 us
Power, supplies and references            7 / 4.5 mW     3.57 mW          2.03 mW
Comparator delay from rising clk          none           1.20 to 1.45 ns  (44.8 MHz only)
Comparator hysteresis, total width        at most 10 mV  below 0.1 mV     (44.8 MHz only)
========================================= ============== ================ ================

The comparator figures are from its bench at tt (run build/run_comp/cmp_tt4). Its delay from
the rising clk is 1.03 ns at least (ff_hot) and 1.89 ns at most (ss_cold) over overdrives of
1 to 250 mV (runs cmp_ff_hot and cmp_ss_cold). The 0.8 to 1.2 band on the second-stage
current is the plan's budget, not a row of the specification.
