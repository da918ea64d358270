First OTA noise with the references at vcm
==========================================

The model's noise deck holds the first integrator in its ph2 configuration for .noise. Its
transient runs with both references at vcm, so that the integrator holds its state, and the
held configuration kept them there. At ss_cold the noise held on Ci1 then read 2.9e-8 V^2 in
narrow mode and 6.3e-8 V^2 in wide mode, against 8.0e-9 V^2 at tt, and 76 to 83% of it came
from the first OTA's tail reference chain (xt1a1, xt1b1, xref1, xref2, xd1tail1, xd1tail2 in
quivra_bias). The operating point was symmetric to the microvolt on every node of the OTA.

The decision d holds the plates in ph2, platep to vrefp through the pfet xhip and platen to
vrefn through the nfet xlon. With vrefn at vcm (0.9 V) the nfet has 0.9 V of gate drive, which
at ss_cold leaves it close to its threshold, so platen is nearly floating while platep sits on
a low resistance. The two sampling branches then load the summing nodes differently, and the
common-mode noise of the tail current turns into differential noise across Ci1. The first-stage
load shares showed the same imbalance (xldcp 10.3%, xldcn 2.9%), and with d held the other way
the two swapped (runs build/noise/ss_cold_m0 and build/diag/r_dflip in the lead's work tree).
In operation the plates sit at vrefp (1.15 V) and vrefn (0.65 V), where both switches are well
on (117 and 95 ohm at ss_cold).

The held configuration now sets both references to their own levels before its operating
point (the transient keeps them at vcm). At ss_cold the noise held on Ci1 is 5.3e-9 V^2 in
narrow mode and 5.5e-9 V^2 in wide mode, below its tt value, and the tail reference chain gives
0.1% (run build/noise/r30_ss_cold). At tt the figure rises from 8.0e-9 to 9.5e-9 V^2, because
the plate switches now run at the references' levels. The per-device summaries before and
after are tabulated in First OTA noise (Summaries).
