Input sampler and reference switches
====================================

Sampler
-------

Ports
-----

=========================  ================================================================
Port                       Description
=========================  ================================================================
inp, inn                   input, 0.65 to 1.15 V per side
platep, platen             bottom plates of Cs1, shared with quivra_refswitch
topp, topn                 top plates of Cs1, to the first integrator's transfer switches
vcmi                       top plate level while sampling, about 0.4 V
ph1, ph1_b                 top-plate phase (ph1_b is not used)
ph1d, ph1d_b               input switch phase, falls 0.2 to 0.5 ns after ph1
vdda, vssa                 analog supply
=========================  ================================================================

=========================  ================================================================
Port (quivra_refswitch)    Description
=========================  ================================================================
platep, platen             bottom plates of the sampling capacitors
d, d_b                     decision and its complement, from vddd logic
ph2d, ph2d_b               reference phase
vrefp, vrefn               references, 1.15 V and 0.65 V
vdda, vssa                 wells and bodies of the switches
vddd, vssd                 gate logic supply
=========================  ================================================================

Operation
---------

quivra_sampler samples the input onto Cs1 = 3 pF per side (two 1.5 pF MIM units, the same
27.4 um unit as Ci1) with bottom-plate sampling. The top plates are tied to vcmi by 20 um
nfet_01v8 switches on ph1, and the plates follow the input through bootstrapped nfet switches
on ph1d. The charge on Cs1 is set when ph1 falls, and ph1d opens the input switch 0.2 to
0.5 ns later.

Each bootstrapped switch holds a MIM boost capacitor (15.4 x 15.4 um, about 0.49 pF) charged
to vdda during the hold phase. While tracking, its top plate (ctopp) drives the gate gp and its
bottom plate (cbotp) sits on the input, so the gate of the 20 um main switch stays 0.77 to
0.83 vdd above its source and body at every input level. The capacitor is sized against the
extracted loads on gp and ctopp, and the boost stays at or below 0.84 vdd at every corner
simulated.

======================================  ======================  ============================================
Device (positive side)                  Size (um)               Role
======================================  ======================  ============================================
xmainp                                  nfet 20/0.15            input switch, body on cbotp
xbotp                                   nfet 4/0.15             bottom plate to the input while tracking
xtopp                                   pfet 4/0.15             boost capacitor top plate to gp
xchgp                                   pfet 2/0.15             recharges the boost capacitor from vdda
xngupp, xngap, xngbp                    pfet 0.5, nfet 1, 1     gate drive of xtopp (ngp)
xcasp, xoffp                            nfet 8, nfet 4          gp pull-down and its cascode
xdisp, xdropp                           nfet 12, nfet 8         bottom plate to vssa, late and early
xholdpn, xholdpr, xholdpp, xholdcp      0.42, 0.42/0.3, 0.5     delayed release of xdisp (about 0.5 ns)
xcsp1, xcsp2                            MIM 27.4 x 27.4         Cs1
xtopswp                                 nfet 20/0.15            top plate to vcmi on ph1
======================================  ======================  ============================================

The wells are tied so that no junction is forward-biased while tracking or holding. The main switch, the
bottom-plate switch and the ngp pull-downs sit in one isolated p-well whose body is cbotp,
which is at the input while tracking and at vssa while holding. The cascode xcasp sits in its
own isolated p-well with its body on its source. The pfets on the boosted node have their
n-wells on ctopp. In the extracted layout the bottom-plate well carries about 21 fF to vdda
and the cascode's well about 5 fF, with the wiring of each net (see Sampler layout).

The sequence of the bottom plate is what keeps the boosted nodes within the supply. When
ph1d rises, xdisp holds cbotp at vssa for about 0.5 ns while gp charges, and when ph1d
falls, xdropp pulls cbotp down together with gp.

Reference switches
------------------

quivra_refswitch drives each plate on ph2d to vrefp through a 72/0.35 um pfet_01v8_lvt or to
vrefn through a 30/0.15 um nfet_01v8. With d high, platep goes to vrefp and platen to vrefn,
and with d low the other way round. Each switch gate is an inverter after a transmission-gate
mux from vddd. The cell is sized for Cs1 and is also used by the second integrator.

On-resistance
-------------

tools/ron_sweep.py sweeps each switch kind over its node's range with 20 mV across it and
writes tools/tables/ron_tt.csv, ron_ss_cold.csv and ron_ss_hot.csv. The main switch is swept
as a single device with its gate 0.76 vdd above its source and body.

=========================================  ============  ======  =====  =======  ======
Switch                                     Range (V)     Budget  tt     ss_cold  ss_hot
=========================================  ============  ======  =====  =======  ======
bootstrapped main switch (20 um)           0.65 to 1.15  100     51.2   52.4     72.0
nfet_01v8 at vcmi (20 um)                  0.3 to 0.5    100     63.0   74.8     97.1
vrefn nfet_01v8 (30 um)                    0.6 to 0.7    150     70.1   138.6    130.4
vrefp pfet_01v8_lvt (72 um)                1.1 to 1.2    150     116.0  133.9    140.2
lvt transmission gate (second integrator)  0.5 to 1.3    none    758    1606     1103
=========================================  ============  ======  =====  =======  ======

The table gives the worst on-resistance in ohm over each range. At the references themselves
the vrefn switch measures 95 ohm and the vrefp switch 117 ohm at ss_cold. The 100 ohm budget
of the vcmi switches is what the 250 ohm settling budget leaves beside a 150 ohm reference
switch.

Sampler testbench
-----------------

benches/sampler.sp drives the sampler and the reference switches from the clock generator in
wide mode (44.8 MHz, 100 ps edges through 50 ohm) with 1 Vpp differential at 700 kHz through
100 ohm per side. The first integrator's 20 um transfer switches connect the top plates on
ph2t to summing nodes that the testbench holds at vcmi through 25 ohm and 100 pF, in place of
the first OTA's virtual ground. The decision d follows the sign of the input, so each plate
is driven in ph2 to the reference opposite its input.

The post script takes the differential voltage across Cs1 where each ph1d falls, over the
last 64 clocks (one input period, four start-up clocks dropped). The top plates are open at
that instant, so this is the charge that ph2 transfers, before the reference switches add the
DAC step. sfdr_db is taken from a rectangular-window DFT of these 64 samples with DC excluded.
stress_ratio is the largest voltage across any terminal pair (d-g, d-s, g-s, g-b, d-b, s-b, and
both plates of each MIM) of every device of quivra_sampler and quivra_refswitch over the whole
transient, divided by vdd. The device list is read from the netlist that was simulated.

Results
-------

Figures of the schematic, wide mode:

=======  =======  ============  ==================================
Corner   sfdr_db  stress_ratio  Run folder
=======  =======  ============  ==================================
tt       119.1    1.019         build/run_sampler/iter/tt_2
ss_cold  129.0    1.025         build/run_sampler/iter/ss_cold_2
ss_hot   106.8    1.019         build/run_sampler/iter/ss_hot_2
ff_hot   115.9    1.015         build/run_sampler/iter/ff_hot_2
=======  =======  ============  ==================================

The specification asks for an SFDR of at least 76 dB, which holds at every corner with a
margin of 30 dB, and for no terminal pair above vdd, which is not met. The excess comes from
the overshoot of the clock generator's phase lines (see the note on terminal stress from
clock overshoot). The SFDR is a schematic figure, and the drawn sampler has not been
extracted yet.

Over eight mismatch samples at tt the SFDR stays between 119.0 and 119.3 dB and the stress
ratio between 1.018 and 1.020 (build/run_sampler/iter/tt_mismatch).
