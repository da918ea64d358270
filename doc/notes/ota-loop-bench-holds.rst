Loop bench holds under the HSPICE compatibility mode
====================================================

The first ota1_loop run stopped with "timestep too small" 0.45 ps into the transient
(build/run_ota/sim, first attempt). A plain ngspice run of the same deck finished, and the
failure came back only with the HSPICE compatibility mode that signoff selects. Removing the
two 1 GH holds on the amplifier's common-mode control nodes let it run. Each hold inductor then
got 1 kohm in series with its source, which carries no current at the operating point and is
open in the ac runs behind the inductor. After a change of the Miller capacitor the same stall
came back at 0.1 ps (build/run_ota/sim_w, 18:26), and 10 kohm in series cleared it in a 3 ns
check run (build/run_ota/work). The cause in the simulator is not known.

Hold sources that were referenced to bias nodes (vcmi, vb1_load, vb1_pload) instead of ground,
so that each hold started at its own corner's level, slowed the transient by a factor of about
30 (20 ns took 80 s against 2.6 s, build/run_ota/work). The hold sources are referenced to
ground again, and the transient starts from .ic levels on the first-stage and output nodes.
