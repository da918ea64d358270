OTA operating points
====================

Both OTAs are two-stage Miller amplifiers with a pfet_01v8_lvt input pair, an nfet_01v8_lvt
common-source second stage and a switched-capacitor common-mode feedback on each stage. Every
current in the OTAs and in quivra_bias is a count of one of four unit devices, each at the length
of the diode that sets it, so no ratio depends on how the kit's model bins scale with width.
Devices that set a ratio in the bias (the replicas, their copies and the mirrors into them) are
repeated instances, so each draws its own mismatch. The large stages inside the OTAs use m on
the kit device.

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

Narrow mode halves every current of the first OTA, its replica's included. The second OTA
always runs at full current.

=================================================== ============= =============
Branch                                              First OTA     Second OTA
=================================================== ============= =============
tail (PU)                                           60            14
input pair, each side (pfet_01v8_lvt, l = 1 um)     240 um        40 um
first-stage loads per side, all common-mode         30 NU         7 NU
second stage per side                               55 RU         13 RU
second-stage loads per side, fixed and common-mode  26 + 30 PL    0 + 13 PL
tail diode                                          2 PU          2 PU
load diode and its mirror                           4 NU, 4 PU    4 NU, 4 PU
replica and its mirror                              4 RU, 8 PU    4 RU, 8 PU
copy, pfet-load diode, level-shift sink             4 RU, 5 PL,   4 RU, 5 PL,
                                                    2 NU          2 NU
level-shift resistor (res_high_po_0p69)             l = 88 um     l = 145 um
Miller capacitor per side (cap_mim_m3_1)            20 x 20 um    9.5 x 9.5 um
nulling resistor per side (res_high_po_0p69)        l = 0.5 um    l = 4.5 um
=================================================== ============= =============

Levels
------

The first-stage common-mode feedback holds each first stage's output at its replica's gate
voltage, so the second stage carries its count of replica currents. Every first-stage load is
under that feedback, because a current error in the loads moves the first stage's output, and
with it the second stage's current, by the error over the share under feedback. The pfet-load diode sits on
a level shift: its gate is a resistor drop below its drain, and the resistor's current comes from
two first-stage load units. The copy's drain and the diode's drain-source voltage then sit near
the second stage's own at vcm, where a plain diode left the loads 2 to 9% short over the
corners. The first OTA has one load unit more than its second stage, and more than half of its
loads under feedback, to centre cg2 on vb1_pload. The second OTA has every load under feedback
and a longer level shift for the same purpose.

vcmi is the replica level plus a resistor drop (res_high_po_0p69, l = 70 um, 10 uA), less the
source-gate voltage of a pfet_01v8_lvt diode (32/1 um, 20 uA, body on its source) that runs at
the first input pair's current density. Each input pair then keeps about that drop of
drain-source voltage at every corner. In a DC check of the generator vcmi is about 0.41 V at tt,
0.31 V at ss_cold and 0.49 V at ss_hot and ff_hot (build/run_ota/mtest, vc.sp).

Loop figures
------------

Each row is one run of a loop bench at one corner and mode (mode 1 is wide). The margin and
crossover are the differential loop's, the phase column names the phase with the lower margin,
and fc ph2 is the crossover of the integrating phase, which sets settling. The saturation margin
is the smallest drain-source voltage above the saturation voltage over every OTA device in both
phases, and the device column names it. cg1 and cg2 are the common-mode control voltages less
vb_load and vb_pload, and idd is the OTA's own supply current.

First OTA, runs build/run_ota/e6/ota1_loop_CORNER
(signoff sim signoff/quivra.toml ota1_loop --corner CORNER --samples 0 -j 2):

======= ==== ======= ====== ===== ========= ========== ========== ======== ========= ====== ====== ====== =========== ======
corner  mode gain dB pm deg phase cm pm deg fc ph1 MHz fc ph2 MHz i2 ratio margin mV device cg1 mV cg2 mV op match mV idd mA
======= ==== ======= ====== ===== ========= ========== ========== ======== ========= ====== ====== ====== =========== ======
tt      0    67.9    66.6   1     97.5      150        95         1.060    199       xinp   0.1    -4.5   0.7         0.726
tt      1    66.3    68.7   1     94.2      287        174        1.019    181       xinn   -0.1   2.1    0.4         1.409
ss_cold 0    69.7    81.1   1     97.3      178        143        1.022    253       xinp   -0.1   -10.0  0.8         0.697
ss_cold 1    69.2    58.7   1     93.7      543        378        0.962    252       xinn   -0.4   -5.3   0.7         1.347
ss_hot  0    68.2    71.0   1     96.7      123        86         1.038    227       xinn   -0.2   -2.0   0.6         0.714
ss_hot  1    66.3    74.4   1     91.9      256        172        0.995    204       xinn   -0.6   5.7    0.3         1.384
ff_hot  0    65.5    57.9   1     98.2      141        92         1.077    149       xinn   0.3    3.7    0.3         0.743
ff_hot  1    63.0    60.3   1     94.5      243        152        1.051    127       xinp   0.2    9.0    0.8         1.448
======= ==== ======= ====== ===== ========= ========== ========== ======== ========= ====== ====== ====== =========== ======

Second OTA, runs build/run_ota/e7/ota2_loop_CORNER
(signoff sim signoff/quivra.toml ota2_loop --corner CORNER --samples 0 -j 2):

======= ==== ======= ====== ===== ========= ========== ========== ======== ========= ====== ====== ====== =========== ======
corner  mode gain dB pm deg phase cm pm deg fc ph1 MHz fc ph2 MHz i2 ratio margin mV device cg1 mV cg2 mV op match mV idd mA
======= ==== ======= ====== ===== ========= ========== ========== ======== ========= ====== ====== ====== =========== ======
tt      0    65.4    68.1   2     97.9      263        146        1.050    169       xinp   -0.2   3.0    0.4         0.336
tt      1    65.8    68.2   2     98.7      248        146        1.047    178       xinp   -0.2   2.2    0.5         0.336
ss_cold 0    67.0    75.3   1     98.2      378        195        1.058    185       xinp   -0.4   -9.6   0.7         0.328
ss_cold 1    67.8    78.0   1     99.0      334        196        1.038    208       xinp   -0.4   -7.5   1.1         0.327
ss_hot  0    65.9    73.7   2     96.7      225        122        0.991    206       xinp   -0.7   6.7    0.2         0.327
ss_hot  1    66.0    73.6   1     97.7      209        122        1.007    209       xinp   -0.7   6.4    0.2         0.327
ff_hot  0    63.3    63.6   2     97.7      235        141        1.088    141       xinn   -0.0   7.2    0.7         0.345
ff_hot  1    63.3    61.7   1     98.7      224        140        1.079    140       xinn   0.0    6.4    1.0         0.344
======= ==== ======= ====== ===== ========= ========== ========== ======== ========= ====== ====== ====== =========== ======

The i2 ratio is the second stage's current against its nominal value (550 uA per side wide and
275 uA narrow in the first OTA, 130 uA in the second), in the phase farther from 1.

The first OTA's differential slew in wide mode is bounded by twice its tail current over the
Miller capacitor (2 x 288 uA over about 0.8 pF, 720 V/us at ss_hot) and by twice its second-stage
current over the ph2 load with the Miller capacitor (2 x 547 uA over about 3.4 pF, 320 V/us).
Both are hand figures from the currents above, not simulations.

Device operating points
-----------------------

Wide mode, ph2 configuration (the integrating phase), from the runs named in each heading. The
margin is vds less vdsat, and every value is the magnitude that ngspice reports for the kit's
inner model.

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

The replicas, their copies and the bias mirrors are repeated instances, and every device with
m carries mult of the same value, so the kit gives each its own draw with the mismatch of its
area. ``make ota-mismatch`` runs both loop benches over eight fixed-seed samples at tt in both
modes. The run below is build/run_ota/mismatch (signoff sim signoff/quivra.toml ota1_loop
ota2_loop --corner tt --samples 8 --at mode=0,1 -j 2).

==== ==== ====== ======= ====== ========= ======== ========= ====== ======
ota  mode sample gain dB pm deg cm pm deg i2 ratio margin mV cg1 mV cg2 mV
==== ==== ====== ======= ====== ========= ======== ========= ====== ======
ota1 0    1      69.0    65.2   100.7     0.881    248       2.0    -12.3
ota1 0    2      69.1    65.8   98.8      1.019    253       -0.1   -2.6
ota1 0    3      65.5    66.7   99.5      1.011    140       -0.7   -12.1
ota1 0    4      69.1    67.1   97.1      1.113    257       -0.8   -5.7
ota1 0    5      66.8    66.4   96.7      1.106    168       -1.2   3.7
ota1 0    6      67.6    67.1   98.2      1.047    190       3.0    -15.0
ota1 0    7      67.8    65.4   98.0      1.087    198       -0.1   -6.7
ota1 0    8      67.0    68.3   99.2      1.156    173       2.4    -8.3
ota1 1    1      68.0    69.2   97.1      0.889    229       1.8    -9.0
ota1 1    2      68.0    68.8   94.9      0.974    236       -0.3   3.9
ota1 1    3      63.4    69.2   96.8      0.969    121       -0.8   -6.8
ota1 1    4      67.9    67.1   93.0      1.028    240       -1.0   1.2
ota1 1    5      64.9    67.9   94.5      1.056    150       -1.4   8.5
ota1 1    6      65.9    69.1   95.0      1.026    171       2.7    -10.4
ota1 1    7      66.1    68.1   94.5      1.054    178       -0.2   -1.8
ota1 1    8      65.0    68.8   96.0      1.091    154       2.1    -2.7
ota2 0    1      67.0    67.5   94.8      1.019    216       -1.6   7.2
ota2 0    2      67.2    67.3   96.0      0.951    222       -3.3   10.3
ota2 0    3      62.3    67.8   99.0      0.956    110       -3.0   9.9
ota2 0    4      67.1    69.0   96.1      1.112    227       -2.1   -2.7
ota2 0    5      63.8    68.7   97.6      1.063    135       4.2    -13.6
ota2 0    6      64.8    69.3   99.2      1.086    157       1.7    -2.5
ota2 0    7      64.6    70.4   99.8      1.201    155       4.2    -14.0
ota2 0    8      64.4    67.0   100.2     0.945    145       -0.3   -3.8
ota2 1    1      67.2    67.6   95.7      1.018    225       -1.6   6.3
ota2 1    2      67.5    67.4   96.9      0.958    234       -3.3   9.4
ota2 1    3      63.0    68.0   99.8      0.963    120       -3.0   8.9
ota2 1    4      67.3    69.1   97.0      1.112    233       -2.1   -2.7
ota2 1    5      64.2    68.8   98.4      1.062    143       4.1    -13.5
ota2 1    6      65.2    69.4   100.0     1.084    166       1.7    -2.3
ota2 1    7      65.0    70.5   100.6     1.199    164       4.2    -13.8
ota2 1    8      65.0    67.2   100.9     0.955    157       -0.3   -3.6
==== ==== ====== ======= ====== ========= ======== ========= ====== ======

Every sample meets the gain, margin and common-mode margin rows. The second-stage current stays
within 0.881 to 1.201 of nominal (one sample of the second OTA sits 0.1% outside the 20% band),
and cg1 within 4.2 mV of vb_load. cg2 stays within 10 mV of vb_pload in 23 of the 32 samples
and reaches -15.0 mV in the first OTA and -14.0 mV in the second. The first mismatch run, with 40% of the first-stage loads under feedback and two-unit
load diodes, gave 0.83 to 1.42 of nominal and up to 55 mV on cg2 in the first OTA
(build/run_ota/mismatch_e5).

Second-stage control offset over mismatch
-----------------------------------------

The same eight samples were run again into build/run_stress/mismatch (signoff sim
signoff/quivra.toml ota1_loop ota2_loop --corner tt --samples 8 --at mode=0,1 -j 2), and every
figure of the table above came out the same. The table below takes, for each OTA and mode, the
sample whose cg2 sits farthest from vb_pload, and gives its operating point in the phase where
that offset is largest. In every case that is ph1. The output common mode is the mean of the
two second-stage nfets' drain-source voltages in the held operating point, which matches the
transient within 1 mV. The saturation margin is the smallest over every OTA device in that phase,
and the i2 ratio is the second stage's current against nominal in that phase. The nominal run
at tt is given in brackets.

==== ==== ====== ====== ================== ================== ===================
ota  mode sample cg2 mV output cm V        margin mV, device  i2 ratio
==== ==== ====== ====== ================== ================== ===================
ota1 0    6      -15.0  0.878 (0.888)      190 xinp (199)     1.047 (1.060)
ota1 1    6      -10.4  0.886 (0.897)      171 xinn (181)     1.026 (1.019)
ota2 0    7      -14.0  0.868 (0.881)      155 xinp (169)     1.201 (1.050)
ota2 1    7      -13.8  0.875 (0.889)      164 xinp (178)     1.199 (1.047)
==== ==== ====== ====== ================== ================== ===================

At the worst sample the output common mode sits 10 to 14 mV below the nominal run's and 22 to
33 mV below vcm, and the smallest saturation margin stays on the input pair, at least 155 mV
against the 50 mV that the plan requires. In the second OTA the sample with the largest offset
is also the one with the largest second-stage current, 1.201 of nominal, 0.1% outside the 20%
band. In the first OTA the sample with the largest offset carries 1.047 of nominal, less than the
nominal run in that phase. Every gain and margin
row is met in each of these samples.
