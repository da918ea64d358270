Terminal stress floor
=====================

terminal_stress is the largest voltage across any terminal pair of any device of quivra_sampler
and quivra_refswitch in the sampler bench, over the supply, taken at every time point
(quivra/stress.py). A full-swing CMOS line passes its rail at each edge by the charge that its
driver's overlap capacitance couples through the device that is still conducting, so a
gate-source pair from such a line to the opposite rail always exceeds the supply. The row is
therefore out of reach (the design review's R23) and stays printed as unmet with its best figure.
This note records the floor that the lines set, the nodes that set the figure above it, and one
attempt to bring those nodes toward the lines.

Each sampler bench run below was made with ``signoff sim signoff/quivra.toml sampler --corner
CORNER --samples 0``, with the extracted sampler. The pairs, line excursions and node excursions
were read from each run's record with ``python3 -m quivra.stress_floor FOLDER VDD``. In the
sampler bench the supplies are ideal sources, so the excursions below are the lines' own.

Line excursions
---------------

Clock generator bench (``signoff sim signoff/quivra.toml clockgen --corner CORNER --samples 0
--at mode=0,1``, runs build/run_stress/clockgen_CORNER), over every output line:

======== ==== ================ ================
corner   mode above vddd, mV   below vssd, mV
======== ==== ================ ================
tt       0    6.0 (ph2t)       10.2 (clr_b)
tt       1    9.0 (gph2_b)     11.3 (gph2)
ss_cold  0    6.5 (ph2t)       10.0 (clr_b)
ss_cold  1    10.6 (gph2_b)    9.8 (clr_b)
ss_hot   0    5.2 (ph2t)       9.7 (clr_b)
ss_hot   1    8.2 (gph1)       11.1 (gph2)
ff_hot   0    4.9 (ph2t)       7.3 (ph2_b)
ff_hot   1    8.9 (gph1)       11.3 (gph2)
======== ==== ================ ================

The resonator phases and clr_b do not reach the sampler or the reference switch. In the sampler
bench, the lines that do (ph1, ph1_b, ph1d, ph1d_b, ph2, ph2d, ph2d_b) stay within these
figures:

======== ================ ================ ==============
corner   above vddd, mV   below vssd, mV   floor
======== ================ ================ ==============
tt       5.8 (ph2d)       7.1 (ph2)        1.0039
ss_cold  6.2 (ph2d)       7.1 (ph2)        1.0042
ss_hot   5.0 (ph2d)       7.1 (ph2)        1.0042
ff_hot   4.7 (ph2d)       7.0 (ph2d)       1.0037
======== ================ ================ ==============

The floor is the supply plus the larger excursion, over the supply. That is the figure of a
device whose gate is such a line and whose source sits on the opposite rail, and no change inside
the sampler can go below it.

Figure before the attempt
-------------------------

Runs build/run_stress/sampler_CORNER. Device names are the schematic's (the extracted netlist
numbers them differently at each extraction).

======== ============ ===================== =========================================================
corner   stress_ratio worst pair            node that sets it
======== ============ ===================== =========================================================
tt       1.0169       xdac.xmux_lop_n d-b   lop_in 30.4 mV above vddd when d and d_b change
ss_cold  1.0236       xsampler.xcasn g-s    casn 40.4 mV below vssa at the first turn-on
ss_hot   1.0148       xsampler.xholdpp d-s  holdp 25.3 mV below vssa at turn-off
ff_hot   1.0148       xsampler.xngbn g-s    cbotn 29.5 mV below vssa at turn-on, with ph1d high
======== ============ ===================== =========================================================

At ss_cold the next pairs are the reference switch's mux nodes (1.0228, lop_in and lon_in
38.9 mV above vddd), xchgn gate to source (1.0226, gn 38.6 mV below vssa at each turn-on) and
xholdpp and xholdnp drain to source (1.0195 and 1.0188, holdp 33.4 mV below vssa at turn-off).
Four mechanisms set these figures:

- lop_in and lon_in are each held high by a pull-up pfet while their mux is off and by ph2d_b
  through the mux while it is on. When d and d_b change, the channel charge of the device that
  turns off is dumped onto a node of about 20 fF. At ss_cold the mux turns on while ph2d_b is
  still rising (38.9 mV), and at tt the other mux turns off after ph2d_b has risen (30.4 mV).
- At each turn-on ngn falls by the full supply through xngbn and couples through the
  gate-drain capacitance of xtopn onto gn, while xoffn is turning off with ph1d_b. gn and casn
  dip together because xcasn is on. The dip grows as ngn falls and ends when xtopn conducts.
- At each turn-off ph1d kicks holdp down through xholdpn and xholdpp, and then xdropp pulls
  cbotp from the input to vssa, which couples onto holdp through the gate-drain capacitance of
  xdisp and 2.2 fF of extracted wire. holdp is only weakly held then, with xholdpn off and
  xholdpp just turning on.
- At turn-on at ff_hot cbotn is pulled below vssa against xdisn while gn rises and ph1d is
  already high (cbotn dips further, to 47 to 49 mV, at instants when ph1d is low).

Attempt
-------

The attempt changed three things together:

- The hold capacitors xholdcp and xholdcn went from 3 x 3 um to 6 x 6 um (about 80 fF), and
  xholdpn, xholdpr, xholdnn and xholdnr from 0.42 um to 0.84 um, so holdp still falls as soon
  after ph1d rises as before.
- xngbp and xngbn went from 1 um to 2 um, so ngp and ngn fall earlier, while xoffp and xoffn
  still hold the gates.
- lop_in and lon_in in quivra_refswitch each gained a cap_mim_m3_1 of 3 x 3 um (about 20 fF) to
  vssd.

The first two are drawn by layout/sampler.py as well. The layout fault
tests/faults/sampler_layout_missing_unit.patch still applies (``git apply --check`` on a copy).

======== ============ ===================== ============================================== =======
corner   stress_ratio worst pair            node that sets it                              sfdr_db
======== ============ ===================== ============================================== =======
tt       1.0131       xsampler.xcasn d-g    gn 23.6 mV below vssa at turn-on               131.64
ss_cold  1.0169       xsampler.xcasn d-g    gn 28.9 mV below vssa at turn-on               121.55
ss_hot   1.0133       xsampler.xcasn d-g    gn 22.7 mV below vssa at the first turn-on     100.08
ff_hot   1.0145       xsampler.xngbn g-s    cbotn 33.4 mV below vssa at the first turn-on  114.82
======== ============ ===================== ============================================== =======

The runs are build/run_stress/try_v6_CORNER. The best figure falls from 1.0236 to 1.0169 at
ss_cold, and the limit of 1.0 is still not met. holdp and holdn now dip at most 18.2 mV below
vssa and lop_in and lon_in rise at most 13.4 mV above vddd (ss_cold). At ss_cold the next pairs
after gn are the vrefp switch gate inverters (xinv_hin_n and xinv_hip_n drain to source, 1.0159
and 1.0154), whose outputs hin_n and hip_n rise above vddd as their inputs rise, then the boosted
gate against ctopn (xngupn and xtopn, 1.0150). At ff_hot cbotn dips slightly further at
turn-on than before (33.4 mV against 29.5 mV), and the figure there is about the same.

The attempt costs the following:

- The vrefn switch gates (lop and lon) cross mid-supply 141 to 155 ps later after ph2d at
  ss_cold (435 and 387 ps against 280 and 246 ps) and 51 to 56 ps later at ff_hot. The vrefp
  switch gates are unchanged.
- holdp rises 1.34 ns after ph1d falls at tt instead of 0.70 ns (2.23 ns instead of 1.12 ns at
  ss_cold). xdropp holds cbotp at vssa by then, so only the time at which xdisp takes over
  changes. holdp falls 0.66 ns after ph1d rises at tt (0.71 ns before).
- The boosted gate's peak is 2.578 V at tt against 2.590 V.

sampler_sfdr holds at every corner (above). ``signoff run signoff/sampler.toml -j 2`` gave SIGNOFF
PASS with the changed layout: DRC, LVS (38 devices and 13 ports match), extraction, the extracted
SFDR at the four corners (worst 100.08 dB at ss_hot) and the layout fault caught by LVS (its log
and report are kept in build/run_stress/sampler_signoff). That
configuration runs no mismatch samples, so sampler_sfdr_mismatch was run on its own
(``signoff sim signoff/quivra.toml sampler --corner tt --samples 8 -j 2``, run
build/run_stress/sampler_mismatch). It gave 130.2 to 132.6 dB over the eight samples, and
stress ratios of 1.0127 to 1.0135. With the changed reference switch int1_settle was run at
ff_hot alone, where settling has the least time to spare (run build/run_stress/int1_settle_ff_hot).
The full step settled in 8.52 ns against the limit of 9 ns, with transfer errors of 4.49% (full)
and 4.78% (half). No run of the same deck without the change was made, so these figures are not
compared with those of the corner records. The whole-modulator benches were not run.

Steps of the attempt
--------------------

The changes were reached in five variants, each run at ss_cold and three of them also at tt.
Each variant (and the kept one, v6) was run from a copy of the work tree with its own layout, so
the shared build/gds stayed as it was until the kept change was drawn.

==== ============================================================ ======= ====== =====================
step change                                                       ss_cold tt     runs
==== ============================================================ ======= ====== =====================
v1   hold capacitors and their pull-downs, mux pull-ups 0.42 um   1.0237  -      try_v1_ss_cold
v2   v1 with xngbp and xngbn at 2 um                              1.0169  1.0258 try_v2_ss_cold, _tt
v3   v1 with xngbp and xngbn at 3 um                              1.0173  -      try_v3_ss_cold
v4   v2 with mux pull-ups at 1 um and a 4 x 4 um mux capacitor    1.0169  1.0131 try_v4_ss_cold, _tt
v5   v2 with a 4 x 4 um mux capacitor                             1.0169  1.0131 try_v5_ss_cold, _tt
==== ============================================================ ======= ====== =====================

Every run is under build/run_stress. In v3 the earlier fall of ngn pulled gn against ctopn
(xngupn and xtopn, 1.0173), so 2 um was kept. The narrower pull-up of v1 and v2 failed at tt.
lop_in rose 46.5 mV above vddd there (against 30.4 mV before), because the pull-up could no
longer absorb the channel charge of the mux pfet as the mux turned off after ph2d_b had risen.
The mux capacitor fixed both directions. With the 4 x 4 um capacitor the vrefn switch gates were
260 ps late at ss_cold, so the kept version uses 3 x 3 um and the original pull-ups.
