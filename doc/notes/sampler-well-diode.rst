Sampler well junction diodes
============================

The first sampler schematic modelled each isolated p-well (the bottom plate well of the
bootstrapped switch and the cascode's well) with the kit's p-well to deep n-well parasitic
diode, anode on the well and cathode on vdda. The sampler bench stopped at 6.36 ns with
"timestep too small" at the first rising ph1d, in build/run_sampler, and the same deck
finished once the four diodes were removed (build/run_sampler_plain, run.sp against
run_nodiode.sp). The kit also warns that the diode's IKR is too small.

The junctions are reverse-biased at every instant, so they are now linear capacitor
estimates from each well to vdda (cwell_cbotp, cwell_cbotn at 60 fF and cwell_casp,
cwell_casn at 15 fF). A layout extraction will replace them.
