Second OTA's copy on its first-stage outputs
============================================

With the second OTA's copy units moved from vb2_rep to o1p and o1n and nothing else changed
(build/run_mm/v1_mm and v1_corners), cg2 met its band in every sample, but three figures moved
the wrong way.

- The OTA drew 2.5 uA more at tt in narrow mode (0.5095 against 0.5070 mA). A copy of the loop
  bench with the copy's current printed in the held operating point (build/run_mm/diag) showed
  that o1 sits 0.7 mV above vb2_rep in ph2 but 4.0 mV above it in ph1, so the copy carries
  87.1 uA in ph1 against 83.4 uA on vb2_rep. The narrow mode's power had no room for it.
- The margin at ff_hot fell from 58.7 to 56.8 degrees in wide mode and from 60.9 to 59.0 degrees
  in narrow mode, because the copy's gates add to the capacitance of o1.
- cg2 rose by up to 8.5 mV at ss_cold and moved by less than 1.3 mV elsewhere, so the corners
  and modes spanned -0.8 to +6.1 mV against -9.3 to +6.9 mV before (build/run_mm/base_corners),
  all of it on the positive side of vb2_pload.

The first OTA's load level was cut from twelve units to eleven, which takes 2.5 uA from narrow
mode and 5 uA from wide mode and moves the first OTA's cg2 by less than 0.1 mV. It has eight now,
since the first OTA's copy moved onto o1 as well (doc/notes, first OTA's loads under feedback). The second
OTA's nulling resistor is 5 um long where it was 4.5 um, which gives 57.9 degrees at ff_hot in
wide mode, and its level-shift resistor 58 um where it was 72.5 um, which puts cg2 within -2.7 to
+4.0 mV over the corners and modes (build/run_mm/v2_corners). The longer nulling resistor takes
the margin at ss_cold in narrow mode from 68.7 to 63.7 degrees, where the loop gain starts to
flatten above the zero, so it was not lengthened further.
