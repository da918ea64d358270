First OTA low-gm loads withdrawn
================================

The first OTA's first-stage loads were made 0.5/2 um units to lower their share of the noise
held on Ci1 (doc/notes, narrow-mode noise against the stretch row), with the load diode's drain a
resistor drop below its gate (doc/notes, first-stage load diode at the outputs' drain voltage).
Each OTA loop bench met every row with them at every corner. Once the replica and load-diode
units had moved into the OTAs and the compensation had been re-centred, two runs failed in the
lead's work tree at commit ddf33aa.

- ``make mode-switch`` at ff_hot from wide to narrow mode: the first integrator's output common
  mode peaked at 1.90 V in clear and still sat 74 mV above its final level when clear ended, so
  it had not recovered (run build/run_lead/mode_switch). From narrow to wide mode at ss_cold clear
  outlasted the recovery by only 42 ns, against 303 ns or more before.
- int1_settle at ss_cold: the first integrator's output common mode swung between 0 and 1.7 V
  with a period of about 400 ns after start-up, and in the held ph2 after the step it fell from
  0.81 V to 0.04 V, so the bench found no settled value (run build/run_lead/settle_final). The same
  run without the load diode's drain resistor failed the same way (build/var/nores/settle).

Refresh capacitors as large as the sense capacitors in both stages of the first OTA (6 x 6 and
8 x 8 um) brought the mode change back to 196 to 533 ns of margin at ss_cold and ff_hot in both
directions (build/var/ms_cr12/ms_all) and int1_settle to 8.00 ns at ss_cold, but 9.17 ns at ss_hot
against 9 (build/run_lead/settle_cr), because the refresh capacitor loads the output in ph2. A
7 x 7 um second-stage refresh capacitor settled at ss_hot in 8.65 ns but left ss_cold 1.6% short
of its settled value with the common mode ringing again (build/var/vb/settle). Nine Miller units a
side settled at ss_hot in 9.38 ns (build/var/va/settle). With the first OTA's 1.5/1 um loads put
back and everything else kept, int1_settle settles in 8.61 ns at ss_cold and 7.91 ns at ss_hot
(build/var/ms_loads/settle) and the mode change at ff_hot from wide to narrow mode recovers
289 ns before clear ends (build/var/ms_loads/ms).

The low-gm loads were therefore withdrawn, and the first OTA keeps its 1.5/1 um loads and
4.5 and 5.5 um refresh capacitors. Why the lower-gm loads together with the moved units make the
common-mode loops ring at the slow and hot corners was not traced. The loads' gate must move
about twice as far for the mode change's current step, and the two switched-capacitor loops of
the first OTA then interact over about ten clocks. Tracing it, with the noise that the loads
would save, stands on the pending list.
