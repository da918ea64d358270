# Quivra

Quivra is a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator on SKY130 1.8 V devices. It is the baseband converter of a multistandard receiver. The narrow mode runs at OSR 128 in 100 kHz from a 25.6 MHz clock with the first integrator's bias lowered to half. The wide mode runs at OSR 32 in 700 kHz from a 44.8 MHz clock and adds a resonator. Full scale is 0.5 V differential, set by the bench references vrefp = 1.15 V and vrefn = 0.65 V around vcm = 0.9 V.

```
            +-----------------+      +-----------------+
 vinp/vinn  | integrator 1    |  v1  | integrator 2    |  v2   +------------+
 ---------->| sampler, Cs1,   |----->| Cs2, Ci2, ota2  |------>| comparator |---+--> dout
            | Ci1, ota1,      |      | refswitch       |       +------------+   |
            | refswitch,      |<-----------------------------------------------+ (both dacs)
            | resonator (Cg)  |<---- v2 (wide mode)
            +-----------------+
 clk, rst_n, mode --> clock generator (ph1, ph2, delayed phases, clear, resonator phases, latch)
 iref, mode -------> bias (vcmi, mode-scaled currents, CMFB replica levels)
```

## Status and results

This is the first transistor cut. Every block exists as a hand-written SPICE subcircuit and the loop closes at every corner: the bitstream mean over 256 clocks with a quarter-scale DC input is within 0.8% of full scale in both modes at tt, ss_cold, ss_hot and ff_hot and over eight mismatch samples. The narrow mode halves the first OTA's currents and turns the resonator off, and takes 2.03 mW against 3.57 mW in wide mode at tt. The rows that are not met yet, and every part not built yet, stand in `signoff/pending` with their figures and reasons. Sizing was done at tt only. The corner figures were run once and recorded, and tuning at the corners has not started.

| Row | Limit | Value at tt (wide, narrow) | Source | Met at every corner |
|---|---|---|---|---|
| sampler_sfdr | at least 76 dB | 119.1 dB | schematic, the extracted layout does not exist yet | yes (106.8 dB worst, ss_hot) |
| terminal_stress | at most 1.0 x vdd | 1.019 | schematic | no (1.025 at ss_cold) |
| ota1_gain | at least 60 dB | 65.3, 67.4 dB | schematic | no (47.0 dB at ff_hot) |
| ota1_pm | at least 55 deg | 58.6, 67.4 deg | schematic | no (44.2 deg at ss_cold) |
| ota1_cm_pm | at least 45 deg | 92.2, 93.9 deg | schematic | no value at ff_hot narrow |
| ota2_gain | at least 60 dB | 63.9, 63.7 dB | schematic | no (47.6 dB at ff_hot) |
| ota2_pm | at least 55 deg | 59.1, 59.0 deg | schematic | no value at ss_hot narrow |
| ota2_cm_pm | at least 45 deg | 94.8, 94.2 deg | schematic | no value at ss_hot narrow |
| int1_settling | at most 9 ns | 9.91 ns | schematic | no (10.65 ns at ff_hot) |
| function_typical, dc_quarter_scale | at most 2% FS | 0.78, 0.00% FS | schematic | yes, and over mismatch |
| startup | at most 5 us | 2.04, 2.07 us | schematic | no (common mode outside its band at ss_cold narrow and ff_hot) |
| power_wide, power_narrow | 7 mW, 4.5 mW | 3.57, 2.03 mW | schematic | typical only, met |
| sndr_narrow, sndr_wide, model_agreement | 74 dB, 56 dB, 1% FS | not measured | model, not built yet | no |

Every figure in the table comes from the sign-off run of commit ae42ce4 (`signoff run signoff/quivra.toml`, 2026-12-22), which took 34.7 minutes of wall time on 8 cores. `.ci/run` on a fresh clone of commit 3c778e9, with the corrected fault entry, took 38 minutes and ended with SIGNOFF OPEN, the fault caught. In that run one mod_dc run at tt took 9.7 minutes in wide mode and 9.6 minutes in narrow mode, sharing the 8 cores with the other benches. Alone at tt, a run took 6.4 minutes in each mode (runs build/run_main/mod_dc_clr1 and mod_dc_clr0). The datasheet in doc/datasheet.rst has the block figures, including the comparator's delays and hysteresis, and the plots in doc/plots.

The first circuit fault (tests/faults) takes the first OTA's first-stage common-mode reference from vcm in place of the replica level. In the sign-off run it raised the power at tt to 9.0 mW in wide mode and 7.1 mW in narrow mode, so the fault entry is aimed at power_wide. The bitstream mean moved by less than 1% of full scale under that fault, so function_typical does not catch it.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice and the SKY130 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, so it is not a sign-off.

Python 3 with NumPy and pytest runs the measurement code and its tests. tools/plots.py also needs Matplotlib, which CI does not install because CI makes no plots.

## Commands

| Command | What it does |
|---|---|
| `make modulator` | the whole modulator at typical in both modes, printing the bitstream mean error, start-up time and power |
| `make test` | the project's own tests, then `signoff run signoff/quivra.toml` whole |
| `make blocks` | every block bench at typical |
| `make ron` | the switch Ron sweep at tt, ss_cold and ss_hot, written to tools/tables/ron_*.csv |
| `make tables` | rebuilds the gm/ID tables and the inverter delay tables in tools/tables |

CI runs `.ci/run`, which installs what it uses and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one subcircuit a file, leaf cells and the integrator and modulator levels |
| benches | plain ngspice decks |
| quivra | measurement code (bitstream mean, settling, power, start-up, spectrum and SFDR, terminal stress, comparator delay and hysteresis) |
| tools | the gm/ID, delay and switch Ron generators with their tables, and the plot generator |
| signoff | the configuration, the locked limits and the pending list |
| doc | the datasheet, its plots, the design review table and the design notes |
| tests | the project's own tests, their inputs in tests/cases and the planted faults in tests/faults |
