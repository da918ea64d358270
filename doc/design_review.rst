Design review
=============

The plan was reviewed before any circuit was designed, by hand calculation and behavioural loop runs only. The table keeps each finding, the fix taken into the design and what covers it in this project. Cases R13 to R15 came from a second reading of the plan and the specification, with nothing simulated. Cases R16 to R19 came from a reading of the first transistor cut's netlists and of the waveforms of its sign-off run, and R20 to R22 from a reading of the revised plan against the corners by hand calculation from the project's gm/ID tables. R23 to R26 and R30 came from a reading of the netlists, waveforms and notes of the whole specification's first sign-off run, and R27 to R29 from a reading of the revised plan and the next work by hand calculation.

.. list-table::
   :header-rows: 1

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - Switches at mid-supply stall at ss_cold (an nfet_01v8 near 0.9 V is almost off), so settling, the dc row and start-up fail there.
     - Summing nodes and top plates at vcmi (about 0.4 V) with plain nfets, pfet_01v8_lvt input pairs, lvt transmission gates on the signal-range nodes, a resistance budget for every settling-path switch.
     - The switch Ron sweep at tt, ss_cold and ss_hot (``make ron``, tables tools/tables/ron_*.csv): every switch kind is within its budget, the worst being 97 ohm for the 20 um nfet at vcmi at ss_hot. mod_dc meets the dc row at every corner in the sign-off run of commit ae42ce4, and int1_settle settles in 7.2 ns at ss_cold.
   * - R2
     - high
     - The vrefp switch at 1.15 V needs a very wide pfet_01v8 to reach 200 ohm at ss_cold.
     - pfet_01v8_lvt for vrefp and nfet_01v8 for vrefn, at most 150 ohm each at ss_cold.
     - The switch Ron sweep at both levels, int1_settle at ss_cold from the plate at the opposite reference.
   * - R3
     - high
     - At ff_hot the boosted gate reaches about 2.8 V, and devices other than the main switch see it against a grounded body.
     - Every nfet on the boosted node in its own isolated well with its body on a node within vdd, pfet wells on the boost capacitor's top plate, MIM boost capacitor, boost at most 0.85 vdd.
     - The sampler bench's stress_ratio over every device and terminal pair, plates driven to the opposite reference in phase 2, at every corner.
   * - R4
     - high
     - The first OTA misses 9 ns at ss_hot once the input pair's capacitance lowers the feedback factor to 0.52 to 0.57.
     - Loop crossover of at least 140 MHz at ss_hot with the real feedback factor, slew of at least 250 V/us.
     - ota1_loop prints the crossover, int1_settle at ss_hot and ss_cold.
   * - R5
     - medium
     - A second stage biased from a first-stage common mode tied to vcm is off at ss_cold and ten times nominal at ff_hot.
     - The first-stage CMFB reference comes from a replica of the second-stage device carrying the mode-scaled current.
     - ota1_loop and ota2_loop print the second-stage current against nominal, at ss_cold and ff_hot in both modes.
   * - R6
     - medium
     - An AC bench of the phase-2 configuration reads gain and margins at an operating point the circuit never has.
     - Two-step loop benches (clocked transient, then AC with floating nodes held at their settled voltages), operating point within 5 mV.
     - ota1_loop and ota2_loop print op_match_mv (1.5 mV at tt in wide mode, run build/run_main/ota1_tt_m1). The loop is broken by a series voltage and a shunt current injected together, which keeps the summing node's own capacitance in the loop. The transient step cross-check (``make ota-step``, doc/ota_step_crosscheck.rst) agrees within 2.2 deg for the second OTA in ph2 at ff_hot in narrow mode, where the step is close to a two-pole response. In ph1 it reads 5 to 16 deg above the ac margin (7.8 deg below for the first OTA at ss_cold in narrow mode), because 0.42 to 0.61 of the step passes Ci straight to the output and the first OTA's loop is far from two-pole. At ss_cold in wide mode the first OTA's ph1 loop has 7.0 dB of gain margin, which stands on the pending list.
   * - R7
     - medium
     - A dc input cannot tell a correct resonator from a reversed one or one enabled in the wrong mode.
     - An integrator bench measures a1, b1 and g with their signs in each mode and feeds the model.
     - The model bench's integrator bench (benches/model/int_coeff.sp) measures a1, b1, g, a2 and b2 with their signs in each mode at every corner: g is 0.0064 to 0.0069 in wide mode over the corners (the fresh-clone CI run of b4fdf98) and within 1.2e-4 of zero in narrow mode. The fault tests/faults/resonator_return_reversed.patch returns Cg to its own side; the bench then measures g of -0.0070 at ss_cold and the model's wide peak falls to 50.2 dB (run build/run_params/fault_bench_ss_cold), and in the fresh-clone CI run of b4fdf98 signoff's fault check reads 50.2 to 50.4 dB at all four corners.
   * - R8
     - medium
     - The narrow-mode margin counted thermal noise alone, and an unbudgeted sampler HD3 costs the stretch row.
     - Cs1 = 3 pF, Ci1 = 6 pF, in-band thermal noise at most 0.9e-10 V^2, sampler HD3 below -90 dBc at -4 dBFS.
     - The model bench at every corner, with the sampler's harmonics and a .noise estimate of kT/C and the first OTA's noise held on Ci1: the narrow-mode peak is 77.0 dB at ss_cold, the lowest corner, against 74 dB (the fresh-clone CI run of b4fdf98). The OTA's term is about five times the plan's budget, the largest term (doc/notes, first OTA noise in the model), and the stretch row's 80 dB is not reached.
   * - R9
     - medium
     - A 20 mV comparator hysteresis costs most of the wide mode's SNDR margin.
     - Hysteresis at most 10 mV total width at ss_cold and 44.8 MHz, 10 mV offset budget applied in the model.
     - The comparator bench's hysteresis_mv: below its 0.1 mV search step at tt, ss_cold and ff_hot (runs build/run_comp/cmp_tt4, cmp_ss_cold, cmp_ff_hot). The model applies the measured hysteresis and the 10 mV offset at every corner, and ``make hysteresis-sweep`` records the model at 0, 5, 10 and 20 mV (doc/notes, hysteresis sweep in the model).
   * - R10
     - medium
     - The control logic at transistor level makes a whole-modulator sign-off take about 45 minutes.
     - The control logic runs event-driven through d_cosim, with kit buffer cells on its outputs, and the mod_dc span is fixed.
     - The CPU time of mod_dc at ss_cold in narrow mode and the sign-off's wall time are in the README. The event-driven logic doubles the transient's time points (the bridges' events cut the step), so a 256-clock run takes 600 to 741 s of analysis time (620 s at ss_cold in narrow mode), not the plan's 5 minutes (the fresh-clone CI run of b4fdf98).
   * - R11
     - low
     - Clear shorting Ci1 made the first OTA a follower with about 40 degrees of margin.
     - Clear opens the phase-2 transfer switches and shorts the differential halves, so each OTA keeps its integrating feedback.
     - The startup row of mod_dc at every corner. Clear now also ties each summing node to vcmi, because with the summing nodes only shorted to each other the first integrator's outputs sat at the supply rail during clear (doc/notes, summing-node common mode during clear).
   * - R12
     - low
     - A mode change reached the bias and resonator before clear and ready moved.
     - Bias select and resonator enable follow the synchronised mode and change only while clear is asserted.
     - quivra_control moves the applied mode one clock after asserting clear and only while ready is low. control_sim checks it with mode edges at each quarter of the clock, and ``make mode-switch`` runs the whole modulator through a change from narrow to wide at tt: one move of each line, both inside clear with ready low (doc/notes, whole-modulator mode change).
   * - R13
     - high
     - The drawn sampler has no configuration of kind analog, so a layout that swaps capacitor units or couples the boosted gate to a plate would pass every row.
     - A second configuration of kind analog for quivra_sampler, with DRC, LVS and the sampler rows on the extracted netlist.
     - signoff/sampler.toml in every CI run: zero DRC errors in the kit's KLayout deck and in Magic, an LVS match and sampler_sfdr_extracted at four corners, 99.4 dB worst at ss_hot (run build/run_layout/signoff_sampler_last, SIGNOFF PASS). Its fault draws one positive Cs1 unit as a dummy, and LVS catches it. quivra.toml simulates the extracted sampler in every whole-circuit bench.
   * - R14
     - medium
     - The loop benches measured phase margin in phase 2 only, while phase 1 has a higher feedback factor and a lighter load, so a lower margin.
     - Both loop benches run the phase-1 and phase-2 configurations with the loads connected in each and report the lower margins.
     - ota1_loop and ota2_loop.
   * - R15
     - medium
     - With no defined phase for the output register, a clock tree delay of 0.5 ns lets fast decisions be captured one clock early.
     - Phase 2 starts on the falling clock, the decision is taken on that edge, and the logic's input constraint uses the comparator's simulated minimum and maximum delays.
     - The comparator bench prints delay_min_ns and delay_max_ns from the rising clk: 1.03 ns at ff_hot, 0.90 ns at the fast cold crossing and 1.87 ns at ss_cold. quivra_control's output register takes the falling clk, and the flow's input constraint on the decision uses those delays (doc/control_flow.rst), with positive setup and hold slack at both corners. mod_dc reads dout at the rising clk, after the register has moved.
   * - R16
     - high
     - The first-stage CMFB level came from one 1.45/0.5 um replica of a 70 um second-stage nfet, and the kit's models do not scale current with width, so the second stage carried 0.48 of nominal at ss_cold in narrow mode and the output common modes left their band.
     - Every current in the OTAs and the bias is a count of one of four unit devices at its diode's length. Each second stage is 55 or 13 replica units (the kit device with m and mult), and the replica and its copy are four repeated units each.
     - ota1_loop and ota2_loop print i2_ratio: 0.962 to 1.088 of nominal over the four corners in both modes (runs build/run_ota/e6 and e7, doc/ota_operating_points.rst), inside the 20% band. The startup row of mod_dc at every corner in the sign-off run.
   * - R17
     - high
     - At ff_hot a first-stage device left saturation, so the first OTA's gain fell to 47 dB and the second OTA's to 47.6 dB.
     - vcmi is made from the replica level plus a resistor drop, less the source-gate voltage of an lvt pfet diode at the input pair's density, so each input pair keeps about that drop across its drain and source at every corner.
     - Both loop benches print sat_margin_mv and the device that has it: 127 mV worst (first OTA, ff_hot, wide, an input device), against 50 mV (runs build/run_ota/e6 and e7). The operating-point tables at the four corners are in doc/ota_operating_points.rst.
   * - R18
     - high
     - int1_settle took the end of ph2 as the final value, so an incomplete transfer read as settled.
     - The bench runs each step with a ph2 that lasts until the step has settled, and takes the 0.5% band about that settled value inside a window as wide as a normal ph2. Its first version ran each step twice, with a normal and with a long ph2, whose records are the same until the normal ph2 ends.
     - int1_settle at every corner in the sign-off run of commit a4a096a: 7.73 ns at tt, 7.62 at ss_cold, 7.93 at ss_hot and 8.45 at ff_hot against 9, the slower of the full and the half step each time, against the step's settled value. The first version of the new bench showed a 4% tail at tt that came from its own start, not the amplifier (doc/notes, first integrator settling bench start).
   * - R19
     - medium
     - The first OTA's weak-inversion pair raised its wide-mode crossover to 586 MHz at ss_cold, where its ph1 margin was 44 degrees.
     - The nulling resistor was shortened to 0.5 um and the compensation checked at ss_cold, wide mode, ph1.
     - ota1_loop: 58.7 deg at 543 MHz in ph1 at ss_cold in wide mode, and a ph2 crossover of 172 MHz at ss_hot in wide mode, against 140 (run build/run_ota/e6).
   * - R20
     - high
     - The fixed loads carried 48% of their share where the netlist said 60%, so cg1 sat 30 to 50 mV above vb1_load and the second stage ran at about 1.5 times the replica.
     - All first-stage loads are under feedback and built from the load diode's unit. The pfet-load diode sits on a resistor level shift, so the copy and the diode see the second stage's drain voltage, and the second-stage loads are counts of its unit.
     - Both loop benches print cg1_offset_mv and cg2_offset_mv. With the replicas inside the OTAs, cg1 is within 0.7 mV and cg2 within -6.7 to 6.8 mV in the first OTA and -2.7 to 4.0 mV in the second over the corners and modes (the fresh-clone CI run of ed10972), and cg2 stays within its 10 mV band over the mismatch samples (R21).
   * - R21
     - medium
     - One 1.45/0.5 um replica varies 8 to 11% in current at ss_cold, so the 20% band passed or failed an 8-sample run by luck.
     - The replica and its copy are four repeated units each, so each draws its own mismatch. Devices with m also carry mult, because the kit scales the mismatch sigma with mult.
     - ``make ota-mismatch`` (8 samples at tt, both modes, both OTAs). After the units moved into the OTAs and the copies grew to 16 and 8 units (doc/notes, replicas inside the OTAs), run build/run_r29/mismatch_final: every sample meets the gain, margin and common-mode margin rows, the second-stage current stays within 0.928 to 1.185 of nominal, and cg2 leaves its 10 mV band in 5 of 32 runs (up to 11.9 mV). With each OTA's copy on its own first-stage outputs (doc/notes, cg2's spread over mismatch), cg2 stays within -8.3 to 5.9 mV in all 32 runs and every row is met (runs build/run_lead/G_mm and build/run_mm/v2_mm, table in OTA operating points); its standard deviation fell from 6.38 to 3.94 mV in the first OTA and from 5.20 to 3.66 mV in the second. Every first-OTA pfet load under feedback did as well on this count but cost 1 to 2.5 dB of narrow-mode SNDR and was withdrawn (doc/notes, first OTA's loads under feedback).
   * - R22
     - medium
     - Against the settled step, settle_ns cannot see a static error, and a clipping error is nonlinear, so one step cannot give the model its a1 and b1.
     - int1_settle runs the full and the half step and prints each step's transfer error against Cs1/Ci1 times the sampled input less the DAC level, and the full step's shortfall against twice the half step.
     - int1_settle at every corner in the sign-off run of commit a4a096a: the full step transfers 2.98 to 3.90% more than the ideal step and the half step 2.65 to 4.00% more, and the full step is within 0.33% of twice the half step (-0.32 to +0.32%), inside the 0.5% that would be a design failure. Most of the excess is the extracted sampler's 57 fF between the plates of each Cs1 unit beside the MIM device, which the schematic Ci1, not drawn, does not carry.
   * - R23
     - medium
     - Full-swing lines pass their rails at every edge, so some terminal pair always exceeds the supply in a transient with real edges. The best figure, 1.024 at ss_cold, is set by the sampler's weakly held internal nodes and the reference switch multiplexer.
     - terminal_stress is out of reach after three recorded attempts and stays printed as unmet with its best figure. The internal nodes are brought toward the lines' own excursion.
     - doc/notes, terminal stress floor: the lines stay within 7.1 mV of the rails in the sampler bench, a floor of about 1.004. Larger hold capacitors and pull-downs in the sampler and 20 fF on the reference switch multiplexer's internal nodes bring the best figure from 1.024 to 1.017 at ss_cold (runs build/run_stress/try_v6_*), with every other sampler row met. The boosted gate and casn at the switch's turn-on set it now.
   * - R24
     - medium
     - The first OTA's noise held on Ci1 is about five times the thermal budget, so the stretch row reaches 80 dB only at ss_hot.
     - The per-device noise summary on the differential output at ss_cold, then the first-stage loads at a lower gm than the input pair.
     - ``make noise-summary`` (First OTA noise): after R30 the first-stage loads gave 55 to 60% of the noise held on Ci1 at every corner. As 0.5/2 um units they gave 28 to 42%, the noise fell by 31 to 34% and the model read 82.2 dB at ss_cold and 79.3 dB at ff_hot (run build/run_lead/model_r24), but with the replica units inside the OTAs the first integrator's common mode rang at ss_cold and ss_hot, so the change was withdrawn (doc/notes, first OTA low-gm loads withdrawn). Two further attempts are recorded in doc/notes, narrow-mode noise against the stretch row. sndr_narrow_stretch is printed at every corner.
   * - R25
     - low
     - A bias step during clear moves both integrators' output common modes, and only tt had been run.
     - Clear must outlast the recovery at every corner in both directions of the mode change.
     - ``make mode-switch`` at tt, ss_cold, ss_hot and ff_hot in both directions (doc/notes, mode change while running, and common-mode excursion at a mode change): the recovery takes 13 to 15 clocks, and clear outlasts it by 303 ns at least (ff_hot, wide to narrow). The first stage overshoots 2.1 to 2.5 times its final common-mode step while its load gates follow, and the second stage amplifies that. With the replica units inside the OTAs and the re-centred compensation, at ss_cold and ff_hot in both directions, clear outlasts the recovery by 289 to 590 ns (run build/run_lead/mode_switch_landed in the lead's work tree, commit e17590d), and start-up takes at most 2.09 us at every corner in the fresh-clone CI runs of b0d05ad and ed10972. With each OTA's copy on its first-stage outputs and the first OTA's load level at eight units, the first integrator's common mode recovers in 272 to 550 ns and clear outlasts it by 349 ns (ff_hot, wide to narrow), 451 ns (ss_cold, wide to narrow), 571 ns (ff_hot, narrow to wide) and 621 ns (ss_cold, narrow to wide), and the second integrator's recovers in at most 65 ns (runs build/run_lead/msG_* in the lead's work tree).
   * - R26
     - high
     - A sign-off took 94 minutes on 8 cores, the 24 whole-modulator runs each twice their time before the logic was in the loop.
     - A budget of 30 minutes on 8 cores, met by step counts and block simulations, never by dropping a row, corner, sample or fault.
     - With an event-driven instance in the circuit ngspice lowers trtol to 1. mod_dc now sets xtrtol to 7, which halves its time points (doc/notes, whole-modulator run time with the event-driven logic). The model and agree benches run their block simulations side by side and the comparator at 100 ps steps. Parallel units are one kit device each, the whole-modulator deck integrates with the trapezoidal rule and the agree bench leaves out the sampler at its dc input; the fresh-clone CI run of ed10972 took 35.8 minutes and 266.8 CPU-minutes, against 47.9 and 361.4 on b0d05ad, so the budget is still not met (signoff-time on the pending list). Each bench's run time before and after, and the whole run's, are in doc/signoff_time.rst.
   * - R27
     - high
     - Magic extracts every drawn unit as its own device, which would double each whole-modulator run once the OTAs are drawn.
     - The simulated netlist merges identical parallel units back under m through each configuration's extracted key.
     - Open, with the OTA layouts.
   * - R28
     - high
     - The first OTA's margins are thin for a layout's wiring (57.85 deg at ff_hot narrow, 58.7 at ss_cold wide).
     - Floorplan wire estimates in the schematic and the compensation re-centred for at least 58 deg.
     - OTA floorplans: the first OTA's first-stage outputs carry 38 fF each and 7 fF between them, its outputs 41 fF. Cc is ten 7 x 7 um MIM units a side (about 1.03 pF) and Rz a res_high_po_1p41 of 1.8 um (doc/notes, OTA wire estimates and the first OTA's compensation). Runs with these estimates kept 73.4 deg at ss_cold in wide mode and 63.4 deg at ff_hot in narrow mode for the first OTA and 58.3 deg at ff_hot in wide mode for the second (build/run_r28/p24_*, with the 0.5/2 um loads that were later withdrawn). In the fresh-clone CI run of ed10972, with each OTA's copy on its first-stage outputs, the first OTA keeps 73.4 deg at ss_cold in wide mode and 62.4 deg at ff_hot in narrow mode, and the second 57.9 deg at ff_hot in wide mode. The extracted check waits for the drawn OTAs.
   * - R29
     - medium
     - The replica and load-diode units that the OTAs copy sit in quivra_bias, which an OTA layout cannot place beside the devices they copy.
     - The units move into each OTA's own subcircuit.
     - Each OTA makes its own levels from one current that quivra_bias sinks, and the loop benches hold every row at every corner and over the mismatch samples (runs build/run_r29/final_CORNER and mismatch_final, and after the mismatch change build/run_mm/v2_corners and v2_mm). Parallel units are one kit device with mult equal to m in the schematics, which keeps their area's mismatch and cuts a whole-modulator run's CPU time by a quarter (doc/signoff_time.rst). LVS of each drawn OTA waits for the layouts.
   * - R30
     - high
     - The noise held on Ci1 at ss_cold is 3.7 (narrow) and 7.9 (wide) times its tt value, from the bias block's tail reference chain.
     - Trace the path at ss_cold in both modes and cut it where it lies.
     - The noise deck held both references at vcm, where the nfet switch to vrefn is nearly off at ss_cold, so one plate floated and the tail's common-mode noise turned differential (doc/notes, first OTA noise with the references at vcm). With the references at their own levels the tail reference chain gives 0.1 to 0.3% and the noise at ss_cold falls below tt's. Summaries before and after at every corner are in First OTA noise.
   * - R31
     - medium
     - With the references from 10 ohm, large first-integrator steps at ss_hot in wide mode settle in 10.0 ns, against 9.
     - Run the steps under stiff sources and raise the first OTA's wide-mode current.
     - int1_settle, doc/notes, first integrator settling with stiff references.
