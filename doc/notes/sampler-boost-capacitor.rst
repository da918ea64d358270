Sampler boost capacitor after extraction
========================================

The 13 x 13 um boost capacitor was sized on the schematic, where gp and ctopp carried 10 fF
and 5 fF of estimated wiring. The extracted layout puts about 24 fF of wiring on gp (30 fF on
gn) and 40 fF on ctopp, so the charge that lifts the gate is shared with more capacitance.
At ss_hot the gate drive of the main switch while tracking fell from 1.416 V on the schematic
to 1.312 V (positive side) and 1.288 V (negative side), and the sampler's SFDR fell from
108.3 dB to 96.0 dB, with the third harmonic as the largest spur (build/run_layout/sch_ss_hot2
against build/run_layout/ext_ss_hot2, the same clock generator in both).

The boost capacitor is now 15.4 x 15.4 um (about 0.49 pF) in the schematic and the layout.
The gate drive at ss_hot is back to 1.407 V and 1.388 V, and the SFDR rose to 99.3 dB
(build/run_layout/cboot_ss_hot). The larger capacitor also holds casn closer to vssa at the
turn-on edge, and the stress ratio at ss_cold fell from 1.043 to 1.027 x vdd
(build/run_layout/cboot_ss_cold). The rest of the distance to the schematic's SFDR at ss_hot
has not been traced.
