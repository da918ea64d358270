# Quivra

Quivra is a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator on SKY130 1.8 V devices. It is the baseband converter of a multistandard receiver. The narrow mode runs at OSR 128 in 100 kHz from a 25.6 MHz clock with the first integrator's bias lowered to 3/7 of the wide mode's. The wide mode runs at OSR 32 in 700 kHz from a 44.8 MHz clock and adds a resonator. Full scale is 0.5 V differential, set by the bench references vrefp = 1.15 V and vrefn = 0.65 V around vcm = 0.9 V.

```
            +-----------------+      +-----------------+
 vinp/vinn  | integrator 1    |  v1  | integrator 2    |  v2   +------------+
 ---------->| sampler, Cs1,   |----->| Cs2, Ci2, ota2  |------>| comparator |---+--> decision
            | Ci1, ota1,      |      | refswitch       |       +------------+   |
            | refswitch,      |<-----------------------------------------------+ (both dacs)
            | resonator (Cg)  |<---- v2 (wide mode)                      decision to the control logic
            +-----------------+
 clk, rst_n, mode --> control logic (mode synchroniser, clear sequence, output register) --> dout, ready
                      | clear_n, resonator_on            | bias_wide
                      v                                  v
                   clock generator (phases, clear,    bias (vcmi, mode-scaled currents,
                   resonator phases, latch)           CMFB replica levels), from iref
```

## Status and results

Every block exists: the analog blocks as hand-written SPICE subcircuits, the bootstrapped sampler with its sampling capacitors drawn by layout/sampler.py and signed off extracted in a configuration of its own (signoff/sampler.toml), the control logic as synthesisable SystemVerilog taken through the stock OpenROAD flow, and the real-number model of the loop in SystemVerilog. The whole-circuit benches simulate the extracted sampler, and the whole modulator runs the control logic's synthesised netlist through ngspice's d_cosim with kit buffer cells on its outputs. Every row of the specification is met at tt, ss_cold, ss_hot and ff_hot in both modes and over the mismatch samples, except terminal stress, which misses by 1.7% after four recorded attempts. The stretch row, 80 dB at OSR 128 on the model, is reached at ss_cold and ss_hot and missed at tt and ff_hot (78.4 to 81.8 dB over the corners). The model's SNDR figures take thermal noise from .noise estimates, because ngspice's devices are silent in transient and it has no periodic noise analysis. Everything unmet stands in `signoff/pending` with its figure and reason.

Every figure in the table is from one run, `.ci/run` on a fresh clone of commit 6687849, described below the table. Each is the worst figure of its row over the corners, modes and samples, and the Source column says whether it comes from the model, the schematic (with the extracted sampler) or the extracted layout; the logic's rows come from its RTL bench and its routed netlist. The table is printed by `python3 tools/results_table.py RUN LABEL --markdown`, and doc/results.rst is the same table for the datasheet.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| sampler_sfdr_extracted | at least 76 dB | 100.1 | ss_hot | extracted |
| sampler_sfdr | at least 76 dB | 100.1 | ss_hot | extracted sampler |
| sampler_sfdr_mismatch | at least 76 dB | 130.2 | tt sample 3 | extracted sampler |
| terminal_stress | at most 1 x vdd | 1.017 (unmet) | ss_cold | extracted sampler |
| ota1_gain | at least 60 dB | 62.18 | ff_hot mode=1 | schematic, extracted sampler |
| ota1_pm | at least 55 deg | 57.21 | ss_cold mode=1 | schematic, extracted sampler |
| ota1_cm_pm | at least 45 deg | 95.91 | ss_hot mode=1 | schematic, extracted sampler |
| ota2_gain | at least 60 dB | 63.43 | ff_hot mode=0 | schematic, extracted sampler |
| ota2_pm | at least 55 deg | 57.9 | ff_hot mode=1 | schematic, extracted sampler |
| ota2_cm_pm | at least 45 deg | 96.73 | ss_hot mode=0 | schematic, extracted sampler |
| int1_settling | at most 9 ns | 8.792 | ss_hot | schematic, extracted sampler |
| function_typical | at most 2 % FS | 0.7812 | tt mode=1 | schematic, extracted sampler |
| dc_quarter_scale | at most 2 % FS | 0.7812 | tt mode=1 | schematic, extracted sampler |
| dc_quarter_scale_mismatch | at most 2 % FS | 0.7812 | tt mode=1 sample 2 | schematic, extracted sampler |
| startup | at most 5 us | 2.094 | tt mode=0 | schematic, extracted sampler |
| power_wide | at most 7 mW | 5.315 | tt mode=1 | schematic, extracted sampler |
| power_narrow | at most 4.5 mW | 3.014 | tt mode=0 | schematic, extracted sampler |
| sndr_narrow | at least 74 dB | 78.36 | ff_hot | model, block parameters from schematic blocks and the extracted sampler |
| sndr_wide | at least 56 dB | 58.13 | ff_hot | model, block parameters from schematic blocks and the extracted sampler |
| sndr_narrow_stretch | at least 80 dB | 78.36 (unmet), stretch | ff_hot | model, block parameters from schematic blocks and the extracted sampler |
| model_agreement | at most 1 % FS | 0.0969 | ss_hot mode=1 | model against schematic blocks and the extracted sampler |
| control_bench | at most 0 | 0 | tt | RTL in Icarus |
| control_reset | at most 0 | 0 | tt | RTL in Icarus |
| control_setup_slow | at least 0 ns | 3.976 | tt | routed netlist in OpenSTA |
| control_hold_slow | at least 0 ns | 0.0845 | tt | routed netlist in OpenSTA |
| control_setup_fast | at least 0 ns | 5.785 | tt | routed netlist in OpenSTA |
| control_hold_fast | at least 0 ns | 0.0973 | tt | routed netlist in OpenSTA |
| control_route | at most 0 | 0 | tt | routed netlist in OpenSTA |
| int1_settling_stiff | at most 9 ns | 8.769 | ss_hot | schematic, extracted sampler |
| int1_settling_stiff_decoupled | at most 9 ns | 8.333 | ss_hot | schematic, extracted sampler |

Every figure in the table comes from `.ci/run` on a fresh clone of commit 6687849 with an empty HOME and CI=true (2026-12-24). It ended with SIGNOFF PASS for signoff/sampler.toml and SIGNOFF OPEN for signoff/quivra.toml, whose only failing item is the pending terminal_stress, with all four faults caught. `time .ci/run` gave 67.3 minutes of wall time and 503.5 CPU-minutes (500.2 user, 3.3 system), against 35.8 minutes and 266.8 CPU-minutes for commit ed10972 on the machine of an earlier session, so the 30 minutes and 200 CPU-minutes that CI aims at are not reached (signoff-time on the pending list). The modulator's spec check took 56.2 minutes and its three faults 10.3 minutes. Each whole-modulator transient took 400 to 490 s of analysis time with the same number of time points as the 236 to 298 s of the run of ed10972, so most of the rise is this machine's slower cores, and the settling bench over a sequence of steps adds about 35 CPU-minutes (doc/signoff_time.rst). No other simulation shared the machine during the run. The first integrator's settling rows judge 14 steps of both signs in wide mode under three sources of the references and vcm: 25 ohm with 100 pF, which every bench uses, 10 ohm alone (int1_settling_stiff) and 10 ohm with 100 pF (int1_settling_stiff_decoupled); the locked int1_settling row takes the worst of the three. The block figures behind each row, the corner records that the design review names and the crossings are in doc/corner_records.rst, doc/ota_operating_points.rst and doc/crossings.rst, the first OTA's noise summaries in doc/ota_noise.rst and the OTA floorplans in doc/ota_floorplan.rst, and the datasheet is doc/datasheet.rst; the corner records there come from earlier runs that they name.

`signoff run --release` was not run on 6687849; it was run once on each configuration at 53e5866. The sampler's ended `SIGNOFF PASS sampler: 6 passed; not applicable: lef, rebuilt, goals`. The modulator's ended `SIGNOFF FAIL quivra (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals`, its only error `out_of_reach of terminal_stress: there is no file doc/notes/clock-driver-overshoot.rst, attempt 1: ...`: signoff reads each of the locked row's three out_of_reach entries as the path of a record file, and the locked entries hold a path followed by words, so the release cannot let the row stand until the lock's entries name record files. Every other pending row is stated in `signoff/pending` with its reason.

Four planted faults guard the work, each a patch that signoff applies to a copy. The circuit fault tests/faults/ota1_cmfb_reference_vcm.patch takes the first OTA's first-stage common-mode reference from vcm, and power_wide catches it (14.1 mW against 7). The circuit fault tests/faults/resonator_return_reversed.patch returns the resonator's Cg to its own side, so g changes sign, and the model's sndr_wide catches it at every corner (50.35 to 50.52 dB against 56 in that run). The layout fault tests/faults/sampler_layout_missing_unit.patch draws one positive Cs1 unit as a dummy, and LVS catches it. The logic fault tests/faults/control_output_register_rising.patch moves the output register to the rising clk, and control_sim catches it (174 failures).

## Tools

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice (with its d_cosim bridge to Icarus, ivlng), Magic, Netgen, KLayout, Icarus Verilog, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, so it is not a sign-off.

Python 3 with NumPy and pytest runs the measurement code and its tests, and gdstk draws the sampler. tools/plots.py also needs Matplotlib, which CI does not install because CI makes no plots.

## Commands

| Command | What it does |
|---|---|
| `make modulator` | the whole modulator at typical in both modes, printing the bitstream mean error, start-up time and power |
| `make test` | the sampler's GDS and the control logic's netlist for d_cosim, the project's own tests, then `make signoff` |
| `make signoff` | the same builds, then `signoff run` whole on signoff/sampler.toml (on three cores, its log printed at the end) beside signoff/quivra.toml |
| `make gds` | writes build/gds/quivra_sampler.gds from layout/sampler.py |
| `make layout` | the GDS and its picture, doc/plots/sampler_layout.png |
| `make blocks` | every block bench at typical |
| `make ota-mismatch` | both OTA loop benches over 8 fixed-seed mismatch samples at tt in both modes |
| `make control-cosim` | synthesises quivra_control with Yosys on the kit's cells and compiles the netlist for d_cosim (build/control) |
| `make hysteresis-sweep` | the model's peak SNDR in both modes with 0, 5, 10 and 20 mV of comparator hysteresis, from given parameter files |
| `make mode-switch` | the whole modulator with a mode change in the middle of the run (tools/mode_switch.toml), at MODE_SWITCH_CORNER (tt) from narrow to wide, or wide to narrow with MODE_SWITCH_DIRECTION=wide-to-narrow |
| `make ota-step` | both OTAs' closed-loop steps beside their loop benches at ss_cold and ff_hot in both modes (tools/ota_step.toml, doc/ota_step_crosscheck.rst) |
| `make noise-summary` | the first OTA's noise held on Ci1 with its per-device summary, at every corner in both modes (tools/noise.toml, First OTA noise) |
| `python3 tools/ota_tables.py loop RUN ota1` | the OTA loop table (or `mismatch RUN` for the mismatch table) of OTA operating points, from a run folder's loop-bench logs |
| `python3 tools/floorplan.py` | the OTA floorplans' group sizes, routes and wire capacitances from the kit's Magic technology file (OTA floorplans) |
| `make plots` | the datasheet's plots from a sign-off run's folders, by tools/plots.py |
| `make ron` | the switch Ron sweep at tt, ss_cold and ss_hot, written to tools/tables/ron_*.csv |
| `make tables` | rebuilds the gm/ID tables and the inverter delay tables in tools/tables |

CI runs `.ci/run`, which installs what it uses and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one subcircuit a file, leaf cells and the integrator and modulator levels |
| benches | plain ngspice decks |
| quivra | measurement code (bitstream mean, settling, power, start-up, spectrum, SFDR and SNDR, terminal stress, comparator delay and hysteresis), the model's runner and parameter extraction, the model and agree benches, the logic bench's runner |
| model | the real-number model of the loop and its Icarus testbench |
| rtl, tb | quivra_control and its self-checking testbench, and the wrapper that d_cosim loads |
| flow | the OpenROAD flow configuration, constraints and the script of the control_flow bench |
| tools | the gm/ID, delay and switch Ron generators with their tables, the plot and results-table generators, and the mode-change configuration |
| layout | the sampler's gdstk script and the script that draws its picture |
| signoff | both configurations, the locked limits and the pending list |
| crossings | the configuration of the passives-against-transistors corners, run by hand and never by CI |
| doc | the datasheet, its plots, the design review table, the corner records, the crossings, the OTA operating points and the design notes |
| tests | the project's own tests, their inputs in tests/cases and the planted faults in tests/faults |
