Input pairs at ff_hot and the vcmi generator
============================================

At ff_hot the first OTA's input pair left saturation (drain-source 0.172 V against 0.195 V of
saturation voltage in wide mode) and the DC gain fell to 48.3 dB wide and 53.0 dB narrow
(build/run_ota/c1_ota1_loop_ff_hot). The second OTA's pair sat 3.6 mV inside the edge and gave
51.2 dB (build/run_ota/c1_ota2_loop_ff_hot). The pair's drain-source voltage is vcmi plus its
source-gate voltage less the first stage's output level, which is the replica's gate voltage.
vcmi came from a weak-inversion lvt diode and the pair runs in weak inversion too, so the pair's
source moved by 0.47 V between ss_cold and ff_hot, while the replica level moved by 0.1 V.

vcmi is now made as the replica level plus a resistor drop, less the source-gate voltage of a
pfet_01v8_lvt diode that runs at the input pairs' current density with its body on its source.
The pair's drain-source voltage is then close to the drop (0.29 to 0.38 V over the corners in a
DC check, build/run_ota/mtest, vc.sp), and vcmi moves the other way from before: about 0.31 V at
ss_cold and 0.49 V at ff_hot. The smallest saturation margin at ff_hot is now 120 mV in the first
OTA (build/run_ota/d4_ff_hot).

The new vcmi source has a higher static output resistance than the diode, so vcmi follows the
switches' average charge more closely (see Loop bench start and steady state).
