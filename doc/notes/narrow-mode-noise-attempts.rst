Narrow-mode noise against the stretch row
=========================================

The stretch row asks 80 dB of peak SNDR at OSR 128 on the model. With the references at their
own levels in the noise deck (doc/notes, first OTA noise with the references at vcm) and the
first-stage loads as 0.5/2 um units, the model reads 82.22 dB at ss_cold and 79.34 dB at ff_hot
(run build/run_lead/model_r24 in the lead's work tree), so ff_hot is the corner that is short.
There the noise per clock is 0.214 mV, of which kT/C of Cs1 at 85 C gives 7.1e-9 V^2 and the
first OTA's noise held on Ci1 (1.06e-8 V^2, referred to the input by 1/a1^2) the rest. A fit of
the two corners' in-band noise against the noise per clock puts the quantization floor near
85.8 dB, so 80 dB at ff_hot needs the noise held on Ci1 at about 8.3e-9 V^2 or less.

Three attempts were made, each measured at ff_hot.

1. First-stage loads as 0.5/2 um units (withdrawn later, doc/notes, first OTA low-gm loads
   withdrawn). The loads' gm falls to about half the input
   pair's, the noise held on Ci1 falls from 1.53e-8 to 1.06e-8 V^2 and the model reads 79.34 dB
   (runs build/noise/r24 and build/run_lead/model_r24).
2. Miller capacitors 1.4 times larger, with a third tail unit in wide mode so that the wide-mode
   crossover stays where it was (variant d, build/var/d). The noise held on Ci1 falls to
   8.5e-9 V^2 at ff_hot in narrow mode, but in wide mode the first OTA's loop crosses at 911 MHz
   with 25 deg of phase margin at ss_cold and its gain falls to 59.45 dB at ff_hot, so the
   variant was dropped without a model run.
3. A second Miller capacitor of the same size switched in for narrow mode only, through an nfet
   on the first-stage output, with a long nfet holding its free plate at vcm in wide mode
   (variant e, build/var/e). The noise held on Ci1 falls to 6.6e-9 V^2 at ff_hot and both modes'
   phase margins hold (66.5 deg narrow at ff_hot, 57.6 deg wide at ss_cold), but the slower
   narrow-mode settling leaves the full and half steps short of their ideal transfer
   (step gains 0.9997 and 0.9996 at ff_hot, 0.9995 and 0.9999 at ss_cold). The model reads
   78.86 dB at ff_hot and 79.96 dB at ss_cold. With only the step gains of the first attempt put
   back into the ss_cold parameters the model reads 81.41 dB (build/swap), so the settling, not
   the noise, cost the difference. The variant was dropped.

None of the three is in the landed design. The first was withdrawn because, with the replica
units moved into the OTAs, the first integrator's common mode rang at ss_cold and ss_hot. The
stretch row therefore stays short and is printed with its figures from the sign-off run.
