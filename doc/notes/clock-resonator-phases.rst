Clock resonator phases
======================

The resonator phases of quivra_clockgen drive only the resonator switches of the first
integrator (Cg = 38 fF per side). gph1 and gph2 are ph1 and ph2t gated by enable, and gdis is the
inverse of enable. enable is high in wide mode while clear is low, so in narrow mode and during
clear gph1 and gph2 are low, gdis is high and the complements are the inverse. Every line carries
30 fF of switch gates in the clockgen bench and an estimated 5 fF of wire.

Every resonator driver uses the split gate drive of the phase drivers (see Clock driver
overshoot). The enable nor and the enable_b inverter each drive a pfet gate net with their
pull-down and an ``_ngate`` net with their pull-up, joined by an always-on transmission gate.
gph1 and gph2 are nor gates whose nfets take n1_b_ngate or q2t_ngate and enable_b_ngate, and whose
series pfets take n1_b or q2t and enable_b. An inverter on gph1 would have one gate net only, so
a second, smaller nor with the same inputs drives gph1_drive and gph1_drive_ngate, and gph1_b is
an inverter on that pair. gph2_b is made the same way. The two nor gates together put 8 um of pfet
gate on n1_b and q2t and 2 um of nfet gate on their ``_ngate`` nets, as the single nor gate did,
so the main phases keep their timing.

======== =============================== ============ ============ ======================
line     driver                          nfet (um)    pfet (um)    link (w/l, um)
======== =============================== ============ ============ ======================
gph1     nor of n1_b and enable_b        1.4 each     5.5 and 6    none
gph1_b   inverter on gph1_drive          1.6          5            0.42/0.6 both devices
gph2     nor of q2t and enable_b         1.4 each     5.5 and 6    none
gph2_b   inverter on gph2_drive          1.6          5            0.42/0.6 both devices
gdis     inverter on enable              1            3            0.42/0.5 both devices
gdis_b   inverter on enable_b            1            3            0.42/0.15 and 3/0.15
======== =============================== ============ ============ ======================

The second nor gates use 0.6 um nfets and 2.5 um series pfets, and the enable_b inverter 2 um and
6 um. The links of gph1_drive, gph2_drive and enable are long devices of 0.42 um instead of the
phases' 0.42 and 3 um pair, because these nets carry only a few micrometres of gate. With the
phases' link the lagging net followed within a few tens of picoseconds, and its pfet's gate rose
while that pfet still held the line at vddd. The channel charge released then lifted gph1_b and
gph2_b 15 to 16 mV above vddd at tt. enable_b carries 20 um of pfet gate and keeps the phases'
link, because a long link there made gdis_b's edge at the start of clear 0.34 ns at tt.

Cause
-----

With one gate net per driver the resonator lines went past the rails at the clear edges and at
each falling complement edge. The clockgen bench's per-line figures at tt in wide mode were as
follows (``build/run_resphase/base_tt``).

======== ============ ============= =====================================================
line     above vddd   below vssd    where
======== ============ ============= =====================================================
gph1     75.4 mV      20.2 mV       start of clear (above), end of clear (below)
gph1_b   30.3 mV      15.3 mV       falling edges, start of clear
gph2     6.6 mV       11.4 mV       clocked edges
gph2_b   28.8 mV      7.1 mV        falling edges
gdis     32.9 mV      12.7 mV       end and start of clear
gdis_b   33.2 mV      14.4 mV       start and end of clear
======== ============ ============= =====================================================

Clear starts during ph1, so gph1 is high when enable_b rises. enable_b rose in about 150 ps
through the 3 um pfet of its inverter. The series pfet on enable_b turned off before the nfet on
enable_b turned on, and its channel charge went onto gph1. gdis and gdis_b were inverters on
enable and enable_b, and gph1_b and gph2_b inverters on gph1 and gph2, each with one gate net,
which is the mechanism of the phase drivers. The cause is therefore neither the load nor the
gating by mode itself, but the single gate net through which each edge reached its driver.

The remaining 9 to 11 mV below vssd on gph1 and gph2 comes at the start of each rising edge. One
part is the nfet on n1_b_ngate or q2t_ngate, whose gate falls late by design and releases its
channel charge onto the line while it still holds the line low. ph1 itself shows 7.4 mV at tt. The
other part is the series pfet on enable_b. While gph1 is low, gph1_mid falls to about one
threshold through that pfet, and when n1_b falls gph1_mid snaps up and the pfet's channel forms
from gph1. A 3 um pfet there gives 7.5 mV at tt but a 0.255 ns rising edge, and 12 um gives
15 mV.

Attempts
--------

The attempts ran the clockgen deck of a signoff run directly with ngspice and the candidate cell,
in wide mode. Their decks are ``build/run_resphase/explore/v_NAME.sp`` (``c1_tt_m1.sp`` for
attempt 1), except that attempt 6 at ss_cold ran in the bench itself
(``build/run_resphase/c14_ss_cold``). Figures are the worst resonator line.

======= ============================================================ ======= ======= ========= ========
attempt change                                                       corner  above   below     run
======= ============================================================ ======= ======= ========= ========
1       split drive on every resonator driver, phases' links         tt      16.1 mV 11.3 mV   c1
2       links 0.42/0.42 um with l = 0.5 um                           tt      9.2 mV  11.3 mV   c4
3       links with l = 1 um (complement edge 0.28 ns)                tt      6.0 mV  11.4 mV   c5
4       enable pfet of the nor gates next to vddd (gap_ns -0.85 ps)  tt      10.7 mV 10.4 mV   c6
5       nor pfet on enable_b 3 um (gph1 rising edge 0.255 ns)        tt      9.1 mV  8.5 mV    c9
6       that pfet 4 um, links l = 0.6 um, complements 1.2/4 um       ss_cold 11.1 mV 7.4 mV    c14
7       that pfet 6 um, links l = 0.8 um, complements 1.2/4.5 um     ss_cold 8.3 mV  9.8 mV    d4
======= ============================================================ ======= ======= ========= ========

Attempt 6 set the worst edge to 0.289 ns at ss_cold, on the rising edge of gph1. Attempt 7 in the bench made the falling edge of gdis_b at the
start of clear 0.34 ns at tt, from the long link on enable_b (``build/run_resphase/try1_tt``).
With the phases' link on enable_b the complements' falling edges were 0.345 ns at ss_hot and
0.261 ns at ff_hot, above the phase lines' worst edges (``build/run_resphase/old/try2_CORNER``).
The drivers in the table above are attempt 7 with the phases' link on enable_b, complements of
1.6 and 5 um and links of l = 0.6 um on gph1_drive and gph2_drive.

Results
-------

Clockgen bench (``signoff sim signoff/quivra.toml clockgen --corner CORNER --at mode=0,1
--samples 0``), runs ``build/run_resphase/final_CORNER``:

======= ======= ======= ========== ============= ============= ============== ======= ============ =============
corner  mode    gap_ns  gap_max_ns ph1d_delay_ns ph2d_delay_ns delayed_gap_ns edge_ns overshoot_mv undershoot_mv
======= ======= ======= ========== ============= ============= ============== ======= ============ =============
tt      0       0.564   0.612      0.273         0.301         0.291          0.249   6.0          10.2
tt      1       0.563   0.612      0.273         0.301         0.291          0.249   9.0          11.3
ss_cold 0       0.727   0.773      0.337         0.362         0.390          0.269   6.5          10.0
ss_cold 1       0.726   0.774      0.336         0.362         0.390          0.269   10.6         9.8
ss_hot  0       0.724   0.783      0.363         0.399         0.361          0.323   5.2          9.7
ss_hot  1       0.723   0.783      0.362         0.399         0.361          0.323   8.2          11.1
ff_hot  0       0.462   0.512      0.230         0.259         0.232          0.240   4.9          7.3
ff_hot  1       0.461   0.512      0.229         0.259         0.232          0.240   8.9          11.3
======= ======= ======= ========== ============= ============= ============== ======= ============ =============

In wide mode every resonator line now stays within 10.6 mV above vddd and 11.3 mV below vssd at
every corner, against 68.7 to 80.2 mV and 14.3 to 30.0 mV before. The phase lines stay within
6.5 mV and 10.1 mV, so overshoot_mv in wide mode is set by a resonator line (gph2_b at tt and
ss_cold, gph1 at ss_hot and ff_hot) and undershoot_mv by gph2 at tt, ss_hot and ff_hot. In narrow mode the
figures are those of the phase lines and did not change. The main phases' figures are unchanged
in narrow mode. In wide mode gap_ns and ph1d_delay_ns are 0.2 to 0.3 ps longer, which moves
ph1d_delay_ns at tt from 0.272 to 0.273 ns. edge_ns did not move at any corner. The slowest
resonator edges are 0.257 ns at ss_cold (gph1 rising) and 0.288 ns at ss_hot (gph2 falling),
below the phase lines' 0.269 and 0.323 ns.

Resonator timing in wide mode, before (``build/run_resphase/base2_CORNER``, the earlier cell in
the same bench, with ``build/run_resphase/base_tt`` for both modes at tt) and after. res_gap_ns is
the smaller gap between gph1 and gph2, res_gap_b_ns the smaller gap between the complements
(gph1_b high before gph2_b falls and the reverse), and the delays are taken from ph1 and ph2 at
the 50% points.

======= ======= ========== ============ ================== ================== ================== ================== ========== ==========
corner  run     res_gap_ns res_gap_b_ns gph1_rise_delay_ns gph1_fall_delay_ns gph2_rise_delay_ns gph2_fall_delay_ns above vddd below vssd
======= ======= ========== ============ ================== ================== ================== ================== ========== ==========
tt      before  0.549      0.566        0.013              -0.010             0.055              0.077              75.4 mV    20.2 mV
tt      after   0.542      0.563        0.025              0.006              0.067              0.094              9.0 mV     11.3 mV
ss_cold before  0.719      0.724        0.024              -0.018             0.069              0.079              80.2 mV    30.0 mV
ss_cold after   0.711      0.653        0.039              0.003              0.087              0.102              10.6 mV    9.6 mV
ss_hot  before  0.695      0.731        0.018              -0.004             0.073              0.106              72.1 mV    19.6 mV
ss_hot  after   0.683      0.745        0.031              0.018              0.088              0.131              8.2 mV     11.1 mV
ff_hot  before  0.449      0.468        0.006              -0.010             0.044              0.069              68.7 mV    14.3 mV
ff_hot  after   0.443      0.514        0.013              0.002              0.052              0.082              8.9 mV     11.3 mV
======= ======= ========== ============ ================== ================== ================== ================== ========== ==========

gph1 and gph2 stay non-overlapping with at least 0.44 ns between them, and the complements with
at least 0.51 ns. Each resonator edge moved by 7 to 25 ps against ph1 and ph2. gph1 now falls
2 to 18 ps after ph1 instead of 4 to 18 ps before it. In narrow mode and during clear gph1 and
gph2 stay below 9.4 mV and gdis at vddd (gph1_clear_max_v, gph_clear_max_v, gdis_clear_min_v).
