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

Every block exists as a hand-written SPICE subcircuit, and the bootstrapped sampler with its sampling capacitors is drawn by layout/sampler.py and signed off extracted in a configuration of its own (signoff/sampler.toml). The whole-circuit benches simulate that extracted sampler. Every transistor row of the specification is met at tt, ss_cold, ss_hot and ff_hot in both modes and over the mismatch samples, except terminal stress, which misses by 2.4% after three recorded attempts. At the four crossings of doc/crossings.rst each block's shortest bench (sampler, both OTA loop benches, int1_settle, comparator, clock generator) meets its rows except terminal stress; the whole-modulator bench was not run there. The real-number model, quivra_control with its flow and the rows that need them are not built yet. Everything unmet or unbuilt stands in `signoff/pending` with its figure and reason.

| Row | Limit | Worst over the corners | Where | Source |
|---|---|---|---|---|
| sampler_sfdr_extracted | at least 76 dB | 99.4 dB | ss_hot | extracted |
| sampler_sfdr, sampler_sfdr_mismatch | at least 76 dB | 99.4 dB, 130.3 dB over 8 samples | ss_hot | extracted |
| terminal_stress | at most 1.0 x vdd | 1.024 (unmet, pending) | ss_cold | extracted sampler, schematic clock generator and reference switch |
| ota1_gain | at least 60 dB | 63.0 dB | ff_hot, wide | schematic |
| ota1_pm | at least 55 deg | 57.9 deg | ff_hot, narrow | schematic |
| ota1_cm_pm | at least 45 deg | 91.9 deg | ss_hot, wide | schematic |
| ota2_gain | at least 60 dB | 63.3 dB | ff_hot | schematic |
| ota2_pm | at least 55 deg | 61.7 deg | ff_hot, wide | schematic |
| ota2_cm_pm | at least 45 deg | 96.7 deg | ss_hot, narrow | schematic |
| int1_settling | at most 9 ns | 8.45 ns | ff_hot | extracted sampler, schematic elsewhere |
| function_typical, dc_quarter_scale | at most 2% FS | 0.78% FS | narrow mode at tt, ss_cold and ss_hot, wide mode at ff_hot | extracted sampler, schematic elsewhere |
| dc_quarter_scale_mismatch | at most 2% FS | 0.78% FS over 8 samples | tt, wide | extracted sampler, schematic elsewhere |
| startup | at most 5 us | 2.07 us | narrow mode, every corner | extracted sampler, schematic elsewhere |
| power_wide | at most 7 mW | 4.41 mW | tt | extracted sampler, schematic elsewhere |
| power_narrow | at most 4.5 mW | 2.73 mW | tt | extracted sampler, schematic elsewhere |
| sndr_narrow, sndr_wide, model_agreement | 74 dB, 56 dB, 1% FS | not measured | | model, not built yet |
| control rows | no failures, no negative slack | not measured | | quivra_control, not built yet |

Every figure in the table comes from the sign-off run of commit a4a096a in the work tree (`make signoff JOBS=7`, 2026-12-23), which took 31.3 minutes of wall time on 8 cores for both configurations, about 2 minutes for signoff/sampler.toml and 29.5 minutes for signoff/quivra.toml, with one more core busy with crossing runs. Its only failures were pending rows under which nothing failed any more, since removed. `.ci/run` on a fresh clone of commit c64411f, with an empty HOME and CI=true, took 24.9 minutes on 8 cores and ended with SIGNOFF PASS for the sampler and SIGNOFF OPEN for the modulator, every open item on the pending list and both faults caught. One mod_dc run took 307 s of ngspice analysis time at tt in wide mode and 313 s in narrow mode, and 312 s at ss_cold in narrow mode, the slowest case. The block figures behind each row, the corner records that the design review names and the crossings are in doc/corner_records.rst, doc/ota_operating_points.rst and doc/crossings.rst, and the datasheet is doc/datasheet.rst.

Two planted faults guard the work. The circuit fault (tests/faults/ota1_cmfb_reference_vcm.patch) takes the first OTA's first-stage common-mode reference from vcm, and power_wide catches it (11.7 mW against 7 in that run). The layout fault (tests/faults/sampler_layout_missing_unit.patch) draws one positive Cs1 unit as a dummy, and LVS catches it (750.8 um2 of MIM against 1501.5 in that run).

## Tools

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, Magic, Netgen, KLayout and the SKY130 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, so it is not a sign-off.

Python 3 with NumPy and pytest runs the measurement code and its tests, and gdstk draws the sampler. tools/plots.py also needs Matplotlib, which CI does not install because CI makes no plots.

## Commands

| Command | What it does |
|---|---|
| `make modulator` | the whole modulator at typical in both modes, printing the bitstream mean error, start-up time and power |
| `make test` | the sampler's GDS, the project's own tests, then `signoff run` whole on signoff/sampler.toml and signoff/quivra.toml |
| `make signoff` | the sampler's GDS and both sign-off runs, without the tests |
| `make gds` | writes build/gds/quivra_sampler.gds from layout/sampler.py |
| `make layout` | the GDS and its picture, doc/plots/sampler_layout.png |
| `make blocks` | every block bench at typical |
| `make ota-mismatch` | both OTA loop benches over 8 fixed-seed mismatch samples at tt in both modes |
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
| layout | the sampler's gdstk script and the script that draws its picture |
| signoff | both configurations, the locked limits and the pending list |
| crossings | the configuration of the passives-against-transistors corners, run by hand and never by CI |
| doc | the datasheet, its plots, the design review table, the corner records, the crossings, the OTA operating points and the design notes |
| tests | the project's own tests, their inputs in tests/cases and the planted faults in tests/faults |
