Clock driver overshoot
======================

Every output driver of quivra_clockgen (ph1 to ph2t_b, clr, clr_b and latch) takes its pfet
gate and its nfet gate from two nets of its predriver. The predriver's pull-down drives the
pfet gate net directly, its pull-up drives the nfet gate net (the net named with ``_ngate``),
and an always-on transmission gate of a 0.42 um nfet and a 3 um pfet joins the two nets. On a
falling output the nfet is therefore on before the pfet turns off, and on a rising output the
pfet is on before the nfet turns off. Gates further down the chain take their nfet gates from
the ``_ngate`` net and their pfet gates from the other net, so every edge is passed on from the
net that moves first. The nfets of ph1, ph1d and ph2d are 10 um and that of ph2t 7.5 um,
because each first overcomes a pfet that is still on.

Cause
-----

With one gate net per driver, every phase line rose 25 to 45 mV above vddd at the start of its
falling edge and fell 11 to 21 mV below vssd at the start of its rising edge. The driver's pfet
released its channel charge onto the line while the nfet was still off, and on rising edges the
nfet did the same. The sampler bench gave a stress ratio of 1.025 at ss_cold and 1.019 at tt
with the schematic sampler (build/run_clock/base_ss_cold and base_tt), and 1.031 and 1.019 with
the extracted sampler used below (build/run_clock/try/orig_ss_cold and orig_tt, the same decks
with the earlier clock generator).

With the split drive the lines stay within 6.2 mV above vddd and 7.6 mV below vssd in the
sampler bench at every corner. The rest is the overlap capacitance of the nfet as its gate
rises, which the pfet's on-resistance cannot absorb at once.

Attempts
--------

Each attempt was run with ``signoff sim signoff/quivra.toml sampler --corner CORNER --samples 0``.
Attempt 1 used an earlier extraction of the sampler than attempts 2 and 3.

======= ========================================================== ======= ====== ===================== ==========================
attempt change                                                     ss_cold tt     worst pair            runs
======= ========================================================== ======= ====== ===================== ==========================
1       split drive, predrivers 4/12 um, complements and logic fed 1.048   1.030  xsampler.x28 (xcasn)  build/run_clock/a1_ss_cold,
        from the pfet gate net                                                    g-s                   a1_tt
2       nfet gates further on fed from the ``_ngate`` net          1.043   1.021  xsampler.x28 g-s      a2_ss_cold, a2_tt
3       complement pull-ups narrowed to 5.2 um, 4 um for ph1d_b    1.0283  1.0213 xsampler.x9 (xholdpp) a3_ss_cold, a3_tt
                                                                                  d-s
======= ========================================================== ======= ====== ===================== ==========================

In attempt 1 each complement took its edges from the pfet gate net, which rises late. In the
clockgen bench at ss_cold ph1d_b then rose 340 ps after ph1d fell instead of 75 ps, and fell 35 ps
after ph1d rose instead of 104 ps. In attempts 1 and 2 ph1d_b fell too early at the start of
tracking. xoffp and xoffn released the boosted gates before the boost had begun, so gp and gn
dipped to -68 to -81 mV at ss_cold. Attempt 3 narrows the complement pull-ups, so each complement
falls 0.1 ns after its phase rises as before. ph1d_b falls 0.13 ns after ph1d rises, which keeps
the dip of gp and gn at -33 to -36 mV at ss_cold (-48 to -51 mV with the earlier clock generator).

Results
-------

Sampler bench, attempt 3:

======== ============ ===================== ================ =================
corner   stress_ratio worst pair            lines above vddd lines below vssd
======== ============ ===================== ================ =================
tt       1.0213       xsampler.x9 d-s       5.8 mV           7.1 mV
ss_cold  1.0283       xsampler.x9 d-s       6.2 mV           7.6 mV
ss_hot   1.0235       xsampler.x9 d-s       5.0 mV           6.9 mV
ff_hot   1.0133       xsampler.x1 g-s       4.7 mV           7.0 mV
======== ============ ===================== ================ =================

The runs are build/run_clock/a3_tt, a3_ss_cold, a3_ss_hot and a3_ff_hot. The limit of 1.0 is
not met. The worst pairs are now inside the sampler. When ph1d falls, ph1d_b rises and xdropp
pulls cbotp from the input to vssa, and the gate-drain capacitance of xdisp carries that step
onto holdp, which is then only weakly held. holdp dips 38 mV below vssa at tt and 48 mV at
ss_cold, against 13 mV and 32 mV with the earlier clock generator, because ph1d_b now rises
28 ps after ph1d falls at tt instead of 51 ps (55 ps instead of 74 ps at ss_cold). The
complement pull-downs were not narrowed as the pull-ups were, and doing so is the next step. At
ff_hot cbotn is 27 mV below vssa while ph1d is high, across xngbn (x1 in the extracted netlist).
At ss_cold the next pairs after holdp and holdn are the reference switch muxes and inverters
(xdac.xmux_lop_n d-b and xdac.xinv_lop_n g-s, 1.0228), whose nodes lop_in and lon_in rise 39 mV
above vddd when d and d_b change 1 ns after the rising clk, and then the gate pull-down cascodes
of the boosted switches (xsampler.x28 g-s, 1.0217).

Clockgen bench (``signoff sim signoff/quivra.toml clockgen --corner CORNER --at mode=M``):

======== ==== ====== ========== ============= ============= ============== ======= ==============
corner   mode gap_ns gap_max_ns ph1d_delay_ns ph2d_delay_ns delayed_gap_ns edge_ns overshoot_mv
======== ==== ====== ========== ============= ============= ============== ======= ==============
tt       0    0.564  -          0.273         0.301         0.291          0.249   6.0
tt       1    0.563  0.612      0.272         0.301         0.291          0.249   75.4
ss_cold  0    0.727  -          0.337         0.362         0.390          0.269   6.5
ss_cold  1    0.726  0.774      0.336         0.362         0.390          0.269   80.2
ff_hot   0    0.462  -          0.230         0.259         0.232          0.240   4.9
ff_hot   1    0.461  0.512      0.229         0.259         0.232          0.240   68.7
======== ==== ====== ========== ============= ============= ============== ======= ==============

The runs are build/run_clock/cg3_CORNER_modeM, with gap_max_ns from cg3b_ss_cold_mode1 and
cg3b_ff_hot_mode1 and at tt from the same deck in build/run_clock/exp/final_tt. The gap and both delays
stay inside the timing table. The worst edge is the falling edge of ph1d_b into 300 fF, made
slow by its narrow pull-up (0.218 ns at ss_cold before). In wide mode the overshoot was then on the
resonator phases gph1, gph2, gph1_b, gph2_b, gdis and gdis_b (30 to 80 mV), whose drivers kept one
gate net each. They were given the split drive afterwards (doc/notes, clock resonator phases). The split drive raises the clock generator's
supply current in wide mode at ss_cold from 290 to 386 uA (build/run_clock/exp/base_ss and
final_check).
