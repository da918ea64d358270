First-stage load diode at the outputs' drain voltage
====================================================

With the first OTA's loads as 0.5/2 um units (doc/notes, narrow-mode noise against the stretch
row) the loads run at about 0.27 V of overdrive in narrow mode, and their diode in the bias
block sat at its own gate voltage, 0.9 to 1.0 V, while the loads' drains sit at the first-stage
outputs, 0.62 to 0.68 V. At equal gate voltage the loads then carried 3 to 4% less than their
share, and the first stage's common-mode feedback raised cg1 by 2.6 to 9.1 mV above vb1_load to
make it up. That lifted the first-stage outputs above the replica level by the same amount, the
second stage carried more than the replica current, and cg2 sat 3.4 to 18.1 mV below vb1_pload
in wide mode (run build/run_lead/loop_r24 and build/var/b/loop_ff_hot in the lead's work tree),
against 10 mV.

The diode's drain now sits below its gate by a high-resistance poly resistor (res_high_po_0p69,
l = 21 um, about 14.5 kohm), so it works near the loads' drain voltage in both modes. With
l = 22 um cg1 sits within 0.5 to 3.6 mV of vb1_load and cg2 within -9.7 to +10.2 mV of
vb1_pload over the four corners and both modes (build/var/h/loop); with 30 and 40 um the wide
mode's cg2 moves up to +14.0 and +19.9 mV (build/var/g and build/var/f). The committed 21 um
takes the middle of that spread.

The resistor left the design with the 0.5/2 um loads (doc/notes, first OTA low-gm loads
withdrawn). With the 1.5/1 um loads the diode sits near the outputs' drain voltage without it.
