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

This is an early state of the first transistor cut. The integrator and modulator levels, the mod_dc and int1_settle benches and the measurement code with its tests are in place. The leaf cells (sampler, reference switch, OTAs, bias, comparator, clock generator) are not in the tree yet, so no transistor figure has been measured. Every row of the specification therefore stands in `signoff/pending` with its reason, and no figure below comes from a run yet.

| Figure | Limit | Value | Source | Run |
|---|---|---|---|---|
| Sampler SFDR | at least 76 dB | not measured | extracted (schematic until drawn) | none yet |
| OTA gain, phase margin | 60 dB, 55 deg | not measured | schematic | none yet |
| First integrator settling | at most 9 ns | not measured | schematic | none yet |
| Bitstream mean error at quarter scale | at most 2% FS | not measured | schematic | none yet |
| Power, wide and narrow | 7 mW, 4.5 mW | not measured | schematic | none yet |
| Peak SNDR, narrow and wide | 74 dB, 56 dB | not measured | model | none yet |

## Tools

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice and the SKY130 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

Python 3 with NumPy and pytest runs the measurement code and its tests.

## Commands

| Command | What it does |
|---|---|
| `make modulator` | the whole modulator at typical in both modes, printing the bitstream mean error, start-up time and power |
| `make test` | the project's own tests, then `signoff run signoff/quivra.toml` whole |
| `make tables` | rebuilds the gm/ID tables and the inverter delay tables in tools/tables |

CI runs `.ci/run`, which installs what it uses and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one subcircuit a file, leaf cells and the integrator and modulator levels |
| benches | plain ngspice decks |
| quivra | measurement code (bitstream mean, settling, power, start-up) |
| tools | the gm/ID and delay table generators and their tables |
| signoff | the configuration, the locked limits and the pending list |
| doc | the design review table and design notes |
| tests | the project's own tests |
