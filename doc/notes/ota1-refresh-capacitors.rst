First OTA refresh capacitors
============================

With the replicas inside the OTAs, the first OTA's loads as 0.5/2 um units and its Miller
capacitors at about 1.03 pF, two runs failed in the lead's work tree at commit ddf33aa.

- ``make mode-switch`` at ff_hot from wide to narrow mode: the first integrator's output common
  mode peaked at 1.90 V in clear and still sat 74 mV above its final level when clear ended, so
  it had not recovered (run build/run_lead/mode_switch). From narrow to wide mode at ss_cold clear
  outlasted the recovery by only 42 ns, against 303 ns or more before.
- int1_settle at ss_cold: in the held ph2 after the step the first integrator's output common
  mode fell from 0.81 V to 0.04 V within 30 ns and the differential step collapsed with it, so
  the bench found no settled value (run build/run_lead/settle_final). The same run with the load
  diode's drain resistor removed collapsed as well (build/var/nores/settle), and the cause was
  not traced further.

The recovery after a mode change is set by the refresh, which removes Cr/(Cs + Cr) of the level
error each clock (doc/notes, common-mode excursion at a mode change). A run of the mode change at
ff_hot with the first OTA's own loads put back (build/var/ms_loads/ms) left 289 ns of margin, so
the lower-gm loads, whose gate must move further for the same current step, made the excursion
larger. Larger Miller capacitors alone did not help (eight units a side, build/var/ms_cc8/ms,
still not recovered), and a larger second-stage refresh capacitor alone left 42 ns
(build/var/ms_cr2/ms).

With both refresh capacitors equal to their sense capacitors (6 x 6 um and 8 x 8 um) the mode
change recovers 196 to 533 ns before clear ends at ss_cold and ff_hot in both directions
(build/var/ms_cr12/ms_all) and int1_settle settles in 8.00 ns at ss_cold, but 9.17 ns at ss_hot
against 9 (run build/run_lead/settle_cr), because the refresh capacitor loads the output in ph2.
Nine Miller units a side made ss_hot slower still (9.38 ns, build/var/va/settle). The
second-stage refresh capacitor is therefore 7 x 7 um: ss_hot settles in 8.65 ns
(build/var/vb/settle) and the mode change at ff_hot from wide to narrow mode recovers 163 ns
before clear ends (build/var/vb/ms). The first stage's is 6 x 6 um, equal to its sense
capacitor.
