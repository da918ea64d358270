OTA operating points
====================

Both OTAs are two-stage Miller amplifiers with a pfet_01v8_lvt input pair, an nfet_01v8_lvt
common-source second stage and a switched-capacitor common-mode feedback on each stage. Every
current in the OTAs and in quivra_bias is a count of one of four unit devices, each at the length
of the diode that sets it, so no ratio depends on how the kit's model bins scale with width.
Identical units in parallel are one kit device with mult equal to m, which gives it the mismatch
of their whole area, and each such group is drawn as its units.
Each OTA makes its own tail, load, replica and pfet-load levels from one current that quivra_bias
sinks from the OTA's tail diode, so its units sit in the OTA's own cell. That current is 11.7 uA
for the first OTA in wide mode and 5 uA in narrow mode, and 10 uA for the second OTA.

Units
-----

==== ============= ========== ============ ==================================================
Unit Device        W/L (um)   Wide mode    Used for
==== ============= ========== ============ ==================================================
NU   nfet_01v8     1.5/1      5 uA         reference diode and its mirrors, first-stage loads
                                           and their diodes, vcmi sink, level-shift sinks
PU   pfet_01v8     2/1        5 uA         tail diodes, tails, mirrors into the load diodes,
                                           replicas and vcmi
RU   nfet_01v8_lvt 1.45/0.5   10 uA        replicas, their copies, second stages, vcmi level
PL   pfet_01v8     5/1        10 uA        pfet-load diodes and second-stage loads
==== ============= ========== ============ ==================================================

The currents in the table are the second OTA's. The first OTA's units carry 7/6 of them in wide
mode and half of them in narrow mode, its replica's included, and the nfet units of quivra_bias
carry a sixth of iref, 1.67 uA. The second OTA always runs at full current.

=================================================== ============= =============
Branch                                              First OTA     Second OTA
=================================================== ============= =============
tail (PU)                                           60            14
input pair, each side (pfet_01v8_lvt, l = 1 um)     240 um        40 um
first-stage loads per side, all common-mode         30 NU         7 NU
second stage per side                               55 RU         13 RU
second-stage loads per side, fixed and common-mode  26 + 30 PL    0 + 13 PL
tail diode                                          2 PU          2 PU
load diode and its mirror                           8 NU, 8 PU    4 NU, 4 PU
replica and its mirror                              4 RU, 8 PU    4 RU, 8 PU
copy, pfet-load diode, level-shift sink             16 RU, 18 PL, 8 RU, 10 PL,
                                                    4 NU          4 NU
copy gates                                          o1p, o1n (8   o1p, o1n (4
                                                    each)         each)
level-shift resistor (res_high_po_0p69)             l = 32 um     l = 58 um
Miller capacitor per side (cap_mim_m3_1)            10 x 7 x 7 um 9.5 x 9.5 um
nulling resistor per side                           1p41, 1.8 um  0p69, 5 um
=================================================== ============= =============

Levels
------

The first-stage common-mode feedback holds each first stage's output at its replica's gate
voltage, so the second stage carries its count of replica currents. Every first-stage load is
under that feedback, because a current error in the loads moves the first stage's output, and
with it the second stage's current, by the error over the share under feedback. The pfet-load diode sits on
a level shift: its gate is a resistor drop below its drain, and the resistor's current comes from
four first-stage load units. The copy's drain and the diode's drain-source voltage then sit near
the second stage's own at vcm, where a plain diode left the loads 2 to 9% short over the
corners. The first OTA has one load unit more than its second stage, and more than half of its
loads under feedback, to centre cg2 on vb1_pload. The second OTA has every load under feedback
and a longer level shift for the same purpose. Each OTA's copy takes its gates from its own
first-stage outputs, half of its units on each, so it follows the second stage's gate level,
load-level mismatch included.

vcmi is the replica level plus a resistor drop (res_high_po_0p69, l = 70 um, 10 uA), less the
source-gate voltage of a pfet_01v8_lvt diode (32/1 um, 20 uA, body on its source) that runs at
the first input pair's current density. Each input pair then keeps about that drop of
drain-source voltage at every corner. The pfet mirror of the generator has a gate line of its own
in quivra_bias, with the units and current of an OTA's tail diode. In a DC check of the generator
vcmi is about 0.41 V at tt, 0.31 V at ss_cold and 0.49 V at ss_hot and ff_hot (build/run_ota/mtest,
vc.sp). A check of the bias block alone gives 0.407 V at tt and 0.283 V at ss_cold
(build/run_r29/vcmi).

Loop figures
------------

Each row is one run of a loop bench at one corner and mode (mode 1 is wide). The margin and
crossover are the differential loop's, the phase column names the phase with the lower margin,
and fc ph2 is the crossover of the integrating phase, which sets settling. The saturation margin
is the smallest drain-source voltage above the saturation voltage over every OTA device in both
phases, and the device column names it. cg1 and cg2 are the common-mode control voltages less
vb_load and vb_pload, and idd is the OTA's own supply current, its bias levels included.

First OTA, from the fresh-clone CI run of commit 6687849 (build/signoff/quivra/spec/ota1_loop
and ota2_loop of that clone), printed by tools/ota_tables.py:

======= ==== ======= ====== ===== ========= ========== ========== ======== ========= ====== ====== ====== =========== ======
corner  mode gain dB pm deg phase cm pm deg fc ph1 MHz fc ph2 MHz i2 ratio margin mV device cg1 mV cg2 mV op match mV idd mA
======= ==== ======= ====== ===== ========= ========== ========== ======== ========= ====== ====== ====== =========== ======
tt      0    68.1    71.3   1     100.5     124        79         1.074    206       xinp   0.1    -1.1   0.5         0.872
tt      1    65.7    74.5   1     97.9      277        164        1.020    176       xinn   -0.2   2.6    0.4         1.959
ss_cold 0    69.7    85.0   1     100.0     141        113        1.027    253       xinp   -0.1   -6.7   0.5         0.828
ss_cold 1    68.7    57.2   1     97.3      561        395        0.954    239       xinn   -0.4   -3.6   0.3         1.854
ss_hot  0    68.3    75.7   1     99.9      101        70         1.049    234       xinp   -0.2   -0.7   0.5         0.858
ss_hot  1    65.6    80.5   1     95.9      251        164        0.994    196       xinp   -0.7   3.9    0.3         1.926
ff_hot  0    65.7    62.5   1     101.4     119        78         1.109    155       xinp   0.3    4.1    0.4         0.908
ff_hot  1    62.2    66.2   1     98.6      230        144        1.068    121       xinp   0.1    8.1    0.6         2.042
======= ==== ======= ====== ===== ========= ========== ========== ======== ========= ====== ====== ====== =========== ======

Second OTA, from the same runs:

======= ==== ======= ====== ===== ========= ========== ========== ======== ========= ====== ====== ====== =========== ======
corner  mode gain dB pm deg phase cm pm deg fc ph1 MHz fc ph2 MHz i2 ratio margin mV device cg1 mV cg2 mV op match mV idd mA
======= ==== ======= ====== ===== ========= ========== ========== ======== ========= ====== ====== ====== =========== ======
tt      0    65.5    65.5   2     97.9      269        145        1.056    172       xinn   -0.2   1.6    0.4         0.511
tt      1    65.8    64.7   1     98.7      251        145        1.055    181       xinn   -0.2   1.4    0.5         0.512
ss_cold 0    67.0    63.7   1     98.4      396        195        1.057    185       xinp   -0.3   -2.7   0.8         0.494
ss_cold 1    67.8    69.1   1     99.1      349        196        1.037    209       xinp   -0.4   -2.6   1.2         0.491
ss_hot  0    66.0    69.3   1     96.7      234        121        1.014    208       xinn   -0.7   3.0    0.2         0.499
ss_hot  1    66.1    69.1   1     97.6      214        121        1.015    211       xinp   -0.7   2.9    0.2         0.500
ff_hot  0    63.4    60.0   1     97.6      235        139        1.112    144       xinn   -0.1   3.8    0.7         0.532
ff_hot  1    63.4    57.9   1     98.6      223        138        1.098    144       xinp   -0.0   4.1    0.9         0.530
======= ==== ======= ====== ===== ========= ========== ========== ======== ========= ====== ====== ====== =========== ======

The i2 ratio is the second stage's current against its nominal value (642 uA per side wide and
275 uA narrow in the first OTA, 130 uA in the second), in the phase farther from 1.

The first OTA's differential slew in wide mode is bounded by twice its tail current over the
Miller capacitor (2 x 350 uA over about 1.03 pF, 680 V/us) and by twice its second-stage current
over the ph2 load with the Miller capacitor (2 x 642 uA over about 3.4 pF, 380 V/us).
Both are hand figures from the currents above, not simulations.

Device operating points
-----------------------

Wide mode, ph2 configuration (the integrating phase), from the runs named in each heading. The
margin is vds less vdsat, and every value is the magnitude that ngspice reports for the kit's
inner model. These devices have not changed since those runs, and the first OTA's rows at tt in
build/run_r29/tt_final agree with its table within 1.5 uA and 2 mV.

First OTA at tt, build/run_ota/e6/ota1_loop_tt

====== ============= ===== ===== ===== ======= ========= =========
device model         id uA vgs V vds V vdsat V margin mV gm/id 1/V
====== ============= ===== ===== ===== ======= ========= =========
xtail  pfet_01v8     290.4 1.237 0.784 0.250   534       7.2
xinp   pfet_01v8_lvt 145.2 0.604 0.340 0.152   188       11.0
xinn   pfet_01v8_lvt 145.2 0.604 0.340 0.152   188       11.0
xldcp  nfet_01v8     145.2 0.746 0.674 0.154   520       11.2
xldcn  nfet_01v8     145.2 0.746 0.674 0.154   520       11.2
xcsp   nfet_01v8_lvt 557.1 0.674 0.901 0.153   749       11.2
xcsn   nfet_01v8_lvt 557.1 0.674 0.901 0.153   749       11.2
xpfp   pfet_01v8     261.0 1.234 0.897 0.223   674       8.0
xpfn   pfet_01v8     261.0 1.234 0.897 0.223   674       8.0
xpcp   pfet_01v8     296.1 1.231 0.897 0.221   675       8.0
xpcn   pfet_01v8     296.1 1.231 0.897 0.221   675       8.0
====== ============= ===== ===== ===== ======= ========= =========

First OTA at ss_cold, build/run_ota/e6/ota1_loop_ss_cold

====== ============= ===== ===== ===== ======= ========= =========
device model         id uA vgs V vds V vdsat V margin mV gm/id 1/V
====== ============= ===== ===== ===== ======= ========= =========
xtail  pfet_01v8     278.3 1.330 0.601 0.221   380       8.1
xinp   pfet_01v8_lvt 139.2 0.788 0.381 0.117   264       13.8
xinn   pfet_01v8_lvt 139.2 0.788 0.381 0.117   264       13.8
xldcp  nfet_01v8     139.2 0.793 0.727 0.125   602       13.3
xldcn  nfet_01v8     139.2 0.793 0.727 0.125   602       13.3
xcsp   nfet_01v8_lvt 529.3 0.727 0.896 0.122   774       12.9
xcsn   nfet_01v8_lvt 529.3 0.727 0.896 0.122   774       12.9
xpfp   pfet_01v8     243.1 1.322 0.812 0.189   624       9.4
xpfn   pfet_01v8     243.1 1.322 0.812 0.189   624       9.4
xpcp   pfet_01v8     286.2 1.324 0.812 0.190   622       9.3
xpcn   pfet_01v8     286.2 1.324 0.812 0.190   622       9.3
====== ============= ===== ===== ===== ======= ========= =========

First OTA at ss_hot, build/run_ota/e6/ota1_loop_ss_hot

====== ============= ===== ===== ===== ======= ========= =========
device model         id uA vgs V vds V vdsat V margin mV gm/id 1/V
====== ============= ===== ===== ===== ======= ========= =========
xtail  pfet_01v8     288.1 1.181 0.650 0.276   374       6.5
xinp   pfet_01v8_lvt 144.1 0.593 0.373 0.164   209       10.2
xinn   pfet_01v8_lvt 144.1 0.593 0.373 0.164   209       10.2
xldcp  nfet_01v8     144.1 0.745 0.685 0.181   504       9.9
xldcn  nfet_01v8     144.1 0.745 0.685 0.181   504       9.9
xcsp   nfet_01v8_lvt 547.0 0.685 0.905 0.181   724       10.0
xcsn   nfet_01v8_lvt 547.0 0.685 0.905 0.181   724       10.0
xpfp   pfet_01v8     259.5 1.176 0.803 0.249   555       7.1
xpfn   pfet_01v8     259.5 1.176 0.803 0.249   555       7.1
xpcp   pfet_01v8     287.5 1.170 0.803 0.244   559       7.2
xpcn   pfet_01v8     287.5 1.170 0.803 0.244   559       7.2
====== ============= ===== ===== ===== ======= ========= =========

First OTA at ff_hot, build/run_ota/e6/ota1_loop_ff_hot

====== ============= ===== ===== ===== ======= ========= =========
device model         id uA vgs V vds V vdsat V margin mV gm/id 1/V
====== ============= ===== ===== ===== ======= ========= =========
xtail  pfet_01v8     299.3 1.151 0.951 0.271   680       6.6
xinp   pfet_01v8_lvt 149.7 0.436 0.310 0.183   127       9.4
xinn   pfet_01v8_lvt 149.7 0.436 0.310 0.183   127       9.4
xldcp  nfet_01v8     149.7 0.705 0.628 0.178   450       10.1
xldcn  nfet_01v8     149.7 0.705 0.628 0.178   450       10.1
xcsp   nfet_01v8_lvt 577.9 0.627 0.909 0.177   732       10.3
xcsn   nfet_01v8_lvt 577.9 0.627 0.909 0.177   732       10.3
xpfp   pfet_01v8     274.9 1.153 0.979 0.250   729       7.1
xpfn   pfet_01v8     274.9 1.153 0.979 0.250   729       7.1
xpcp   pfet_01v8     303.0 1.147 0.979 0.245   734       7.2
xpcn   pfet_01v8     303.0 1.147 0.979 0.245   734       7.2
====== ============= ===== ===== ===== ======= ========= =========

Second OTA at tt, build/run_ota/e7/ota2_loop_tt

====== ============= ===== ===== ===== ======= ========= =========
device model         id uA vgs V vds V vdsat V margin mV gm/id 1/V
====== ============= ===== ===== ===== ======= ========= =========
xtail  pfet_01v8     67.7  1.237 0.754 0.250   504       7.2
xinp   pfet_01v8_lvt 33.8  0.635 0.370 0.174   196       9.9
xinn   pfet_01v8_lvt 33.8  0.635 0.370 0.174   196       9.9
xldcp  nfet_01v8     33.8  0.745 0.675 0.154   521       11.2
xldcn  nfet_01v8     33.8  0.745 0.675 0.154   521       11.2
xcsp   nfet_01v8_lvt 132.5 0.675 0.901 0.153   748       11.2
xcsn   nfet_01v8_lvt 132.5 0.675 0.901 0.153   748       11.2
xpcp   pfet_01v8     132.5 1.235 0.897 0.225   673       7.9
xpcn   pfet_01v8     132.5 1.235 0.897 0.225   673       7.9
====== ============= ===== ===== ===== ======= ========= =========

Second OTA at ss_cold, build/run_ota/e7/ota2_loop_ss_cold

====== ============= ===== ===== ===== ======= ========= =========
device model         id uA vgs V vds V vdsat V margin mV gm/id 1/V
====== ============= ===== ===== ===== ======= ========= =========
xtail  pfet_01v8     65.0  1.330 0.602 0.221   382       8.1
xinp   pfet_01v8_lvt 32.5  0.815 0.378 0.135   243       12.4
xinn   pfet_01v8_lvt 32.5  0.815 0.378 0.135   243       12.4
xldcp  nfet_01v8     32.5  0.793 0.727 0.125   603       13.3
xldcn  nfet_01v8     32.5  0.793 0.727 0.125   603       13.3
xcsp   nfet_01v8_lvt 126.2 0.727 0.897 0.122   775       12.9
xcsn   nfet_01v8_lvt 126.2 0.727 0.897 0.122   775       12.9
xpcp   pfet_01v8     126.2 1.326 0.811 0.192   619       9.2
xpcn   pfet_01v8     126.2 1.326 0.811 0.192   619       9.2
====== ============= ===== ===== ===== ======= ========= =========

Second OTA at ss_hot, build/run_ota/e7/ota2_loop_ss_hot

====== ============= ===== ===== ===== ======= ========= =========
device model         id uA vgs V vds V vdsat V margin mV gm/id 1/V
====== ============= ===== ===== ===== ======= ========= =========
xtail  pfet_01v8     67.1  1.181 0.618 0.276   342       6.5
xinp   pfet_01v8_lvt 33.6  0.628 0.405 0.188   217       9.2
xinn   pfet_01v8_lvt 33.6  0.628 0.405 0.188   217       9.2
xldcp  nfet_01v8     33.6  0.745 0.685 0.181   504       9.9
xldcn  nfet_01v8     33.6  0.745 0.685 0.181   504       9.9
xcsp   nfet_01v8_lvt 129.2 0.685 0.906 0.181   725       10.0
xcsn   nfet_01v8_lvt 129.2 0.685 0.906 0.181   725       10.0
xpcp   pfet_01v8     129.2 1.175 0.802 0.248   554       7.1
xpcn   pfet_01v8     129.2 1.175 0.802 0.248   554       7.1
====== ============= ===== ===== ===== ======= ========= =========

Second OTA at ff_hot, build/run_ota/e7/ota2_loop_ff_hot

====== ============= ===== ===== ===== ======= ========= =========
device model         id uA vgs V vds V vdsat V margin mV gm/id 1/V
====== ============= ===== ===== ===== ======= ========= =========
xtail  pfet_01v8     69.8  1.151 0.908 0.271   638       6.6
xinp   pfet_01v8_lvt 34.9  0.472 0.349 0.209   140       8.5
xinn   pfet_01v8_lvt 34.9  0.472 0.349 0.209   140       8.5
xldcp  nfet_01v8     34.9  0.705 0.630 0.177   453       10.1
xldcn  nfet_01v8     34.9  0.705 0.630 0.177   453       10.1
xcsp   nfet_01v8_lvt 140.2 0.630 0.903 0.179   724       10.2
xcsn   nfet_01v8_lvt 140.2 0.630 0.903 0.179   724       10.2
xpcp   pfet_01v8     140.2 1.156 0.985 0.252   733       7.0
xpcn   pfet_01v8     140.2 1.156 0.985 0.252   733       7.0
====== ============= ===== ===== ===== ======= ========= =========

Mismatch
--------

Every device with m carries mult of the same value, so the kit gives each its own draw with the
mismatch of its area. ``make ota-mismatch`` runs both loop benches over eight fixed-seed samples
at tt in both modes (signoff sim signoff/quivra.toml ota1_loop ota2_loop --corner tt --samples 8
--at mode=0,1). The first OTA's rows below are build/run_lead/G_mm in the lead's work tree and
the second OTA's build/run_mm/v2_mm in the work tree of its change, each on the cells of the
present design, since neither loop bench contains the other OTA. tools/ota_tables.py printed the
table. Each sample draws in the order of the devices in the netlist, so a netlist change draws
new samples.

==== ==== ====== ======= ====== ========= ======== ========= ====== ======
ota  mode sample gain dB pm deg cm pm deg i2 ratio margin mV cg1 mV cg2 mV
==== ==== ====== ======= ====== ========= ======== ========= ====== ======
ota1 0    1      65.0    70.1   99.9      0.962    131       -0.4   2.2
ota1 0    2      67.2    72.0   97.9      0.988    176       3.0    -4.4
ota1 0    3      68.4    69.7   104.3     1.012    215       -2.0   3.1
ota1 0    4      69.3    70.6   103.5     1.034    264       -1.1   -8.3
ota1 0    5      68.3    71.1   97.6      1.056    215       0.7    -1.5
ota1 0    6      69.0    69.0   101.2     0.894    245       -1.1   -0.9
ota1 0    7      68.9    70.5   99.6      1.033    242       -1.3   -5.6
ota1 0    8      67.5    70.4   102.1     1.024    184       -1.9   -0.9
ota1 1    1      62.7    75.0   98.6      0.912    109       -0.5   4.3
ota1 1    2      65.2    76.4   96.5      0.974    153       2.8    -2.5
ota1 1    3      66.8    74.4   102.1     0.959    193       -2.3   5.7
ota1 1    4      67.9    75.0   100.9     1.048    239       -1.2   -5.6
ota1 1    5      66.6    75.2   95.6      1.045    190       0.6    1.3
ota1 1    6      67.8    74.2   99.2      0.888    223       -1.2   1.6
ota1 1    7      67.5    74.8   99.6      0.990    218       -1.5   -3.1
ota1 1    8      65.5    74.7   100.2     1.007    161       -1.9   1.7
ota2 0    1      61.3    65.2   97.5      0.930    95        1.2    1.2
ota2 0    2      63.8    66.5   97.7      1.089    137       0.8    -5.7
ota2 0    3      66.3    64.3   100.1     0.895    185       -1.1   -0.8
ota2 0    4      67.3    65.7   96.4      1.075    234       -3.1   2.5
ota2 0    5      66.1    63.4   101.8     0.883    183       -5.0   5.9
ota2 0    6      66.8    64.2   99.1      0.922    203       -2.2   -3.5
ota2 0    7      66.2    65.9   96.8      1.187    203       -0.0   -3.3
ota2 0    8      64.8    64.6   94.8      0.926    148       -0.0   1.9
ota2 1    1      62.0    65.3   98.3      0.938    103       1.1    1.0
ota2 1    2      64.3    66.1   98.4      1.088    146       0.7    -5.8
ota2 1    3      66.6    64.2   100.8     0.901    193       -1.1   -0.8
ota2 1    4      67.5    64.1   97.2      1.075    241       -3.1   2.3
ota2 1    5      66.6    62.9   102.5     0.890    195       -5.1   5.7
ota2 1    6      67.1    63.8   99.9      0.929    215       -2.2   -3.6
ota2 1    7      66.5    64.8   97.5      1.187    211       -0.0   -3.4
ota2 1    8      65.3    64.7   95.7      0.934    159       -0.1   1.8
==== ==== ====== ======= ====== ========= ======== ========= ====== ======

Every sample meets the gain, margin and common-mode margin rows (at least 61.3 dB, 62.9 deg and
94.8 deg). cg2 stays within 8.3 mV of vb_pload in all 32 runs, -8.3 to 5.7 mV in the first OTA
and -5.8 to 5.9 mV in the second, and the second-stage current within 0.883 to 1.187 of nominal.

Second-stage control offset over mismatch
-----------------------------------------

A copy of each loop bench that prints every bias unit's current and threshold in the held
operating point, run on the same seeds (build/run_r29/diag), shows two sources of the cg2 offset.
The first is the copy into the pfet-load diode, because cg2 follows the ratio of a second-stage
unit's current to a copy unit's. The second is the load level: its mismatch moves cg1 from
vb_load, the first-stage feedback then holds the first stage's output that much off the replica
level, and the second stage's current moves with it. The replica diode drops out, because the
second stage and the copy share its level, and the tail diode cancels between the load level and
the tail. With 30 of its 56 pfet-load units under feedback, a 1% current error moved the first
OTA's cg2 by about 2.5 mV against 1.5 mV in the second OTA.

The copy therefore has 16 units in the first OTA and 8 in the second, and the first OTA's load
level 12, where both had 4. The counts were limited by the narrow-mode power. The same bench
before these counts, with the units just moved into the OTAs, left cg2 outside 10 mV in 16 of 32
runs, up to 17.4 mV (build/run_r29/mismatch_move), and with the copies alone raised (20 and 8
units) in 6 (build/run_r29/mismatch_units). The note Replica and load-diode units inside the OTAs
gives the figures of each step.

Each OTA's copy then moved onto o1p and o1n, which takes the load level out of cg2 (see the note
on cg2's spread over mismatch). The copy on o1 adds a little current, so the first OTA's load
level, which no longer bears on cg2, went down to eight units, and each OTA's level shift was
re-centred, the second's with its nulling resistor. Over the same seeds the standard deviation
of cg2 fell from 6.38 to 3.94 mV in the first OTA (build/run_mm/base_mm in the work tree of the
second OTA's change against build/run_lead/G_mm) and from 5.20 to 3.66 mV in the second
(build/run_mm/v2_mm). Every pfet load of the first OTA under feedback was tried first and halved
its spread as well, but cost 1 to 2.5 dB of the narrow mode's peak SNDR (see the note on the
first OTA's loads under feedback).
