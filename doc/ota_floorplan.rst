OTA floorplans
==============

Both OTAs will be drawn with gdstk in the manner of the sampler, from the same unit devices as
their schematics. The floorplan below fixes each device group's size from its units, places the
groups in rows, and gives the length and capacitance of the routes that set the OTAs' poles: the
first-stage outputs (o1p, o1n), the outputs (outp, outn), the tail, the node between each nulling
resistor and its Miller capacitor (zp, zn) and the CMFB sense nodes (cm1, cm2). The schematics
carry these figures as their wire load estimates until each OTA is drawn and extracted.
tools/floorplan.py computes every figure in this document from the placement.

Every figure here is an estimate. No OTA has been drawn, and nothing has been extracted.

Unit pitches
------------

The units of one device share diffusion, with a dummy gate at each end of a row. The pitches
follow the sampler's drawing and the kit's rules.

======================================= ================================================
Item                                    Size
======================================= ================================================
gate pitch in a shared-diffusion row    l + 0.29 um: a 0.17 um contact (licon.1) and
                                        0.06 um to each gate (licon.11 asks 0.055 um)
row height                              w + 1.32 um of gate contacts and metal pads, as the
                                        sampler's units, and three 2 um tracks
separate devices (CMFB switches)        l + 1.395 um each, as the sampler's, two tracks a row
MIM unit pitch                          side + 0.28 um (metal3 around the MIM, capm.3 asks
                                        0.14 um) and 2.4 um between units, as the sampler's
poly resistor                           w + 1.4 um pitch, l + 4.6 um long with its heads
between groups                          3 um, for n-well spacing (nwell.2a, 1.27 um), the
                                        n-well's margin over n-diffusion, and body taps
======================================= ================================================

The first OTA's input pair is drawn as 24 fingers of 10/1 um a side and the second's as 4 a
side. The schematic's single devices of 240 and 40 um sit in other model bins than 10 um
fingers (the kit's drain current does not scale with width), so the extracted OTA must be
compared with a schematic whose pair is built from the same fingers. The same holds for the
level-shift resistors, which are placed as series segments (4 of l = 8 um for the first OTA's
32 um, 4 of l = 14.5 um for the second's 58 um), so the schematic must carry the segments
before LVS.

Device groups
-------------

The replica and load-diode units that each OTA's levels copy are placed with the devices that
they copy: the tail diode, the load-level pfets and the replica pfets in the tail's rows, the
load diodes and the level-shift sinks in the first-stage loads' rows, the replica and its copy
in the second stage's rows (half on each side), and the pfet-load diode beside the tail. Each
OTA's copy takes its gates from o1p and o1n, half of its units a side, so each half sits in the
stage row of its own side and its gate joins that side's o1 strap.

=========== ================================================ ============== ============== ==============
Group       Contents                                         Rows           First OTA      Second OTA
                                                                            (um)           (um)
=========== ================================================ ============== ============== ==============
tail        tail, tail diode (2), load level (8), replica    3 / 2          36.4 x 28.0    20.9 x 18.6
            (8), all pfet 2/1 units: 78 and 28
pair        pfet_01v8_lvt 10/1 fingers, both sides           2              33.8 x 34.6    8.0 x 34.6
            interleaved in common centroid: 48 and 8
loads       first-stage loads, load diodes (8), level-shift  3 / 1          49.3 x 17.6    28.7 x 8.8
            sinks (4), common centroid: 72 and 20 nfet
            1.5/1 units
stage_p,    second stage and half of the replica (4) and     3 / 2          19.2 x 26.3    9.8 x 17.5
stage_n     copy (16 and 8), nfet_01v8_lvt 1.45/0.5: 65 and 19 a
            side
pload_p,    second-stage pfet loads, pfet 5/1 units: 56 and  3 / 2          27.4 x 37.0    11.9 x 24.6
pload_n     13 a side
pload_diode pfet-load diode, 18 and 10 pfet 5/1 units        1              26.1 x 12.3    15.8 x 12.3
cc_p, cc_n  Miller capacitors, MIM units 7 x 7 um (10 a      5 / 1          19.4 x 48.4    12.2 x 12.2
            side) and 9.5 x 9.5 um (1 a side)
rz_p, rz_n  nulling resistors, res_high_po_1p41 l = 1.8 um   1              2.8 x 6.4      2.1 x 9.6
            and res_high_po_0p69 l = 5 um
cmfb1,      CMFB switches, 8 nfet and 8 pfet each            2              14.0 x 14.6    14.0 x 14.6
cmfb2
copy_res    level-shift resistor segments                    1              8.4 x 12.6     8.4 x 19.1
cs1, cr1,   CMFB sense and refresh capacitors, two each      1              17.4, 14.4,    12.4, 10.4,
cs2, cr2                                                                    21.4, 16.4     15.4, 12.4
                                                                            wide           wide
gate_res    CMFB gate resistors rb1, rb2                     1              4.2 x 6.0      4.2 x 6.0
=========== ================================================ ============== ============== ==============

Placement
---------

The groups sit in four rows, each centred on the cell's axis, so that every matched pair of
groups mirrors about it:

1. pload_p, tail, pload_diode, pload_n (n-well at vdda)
2. cc_p, rz_p, stage_p, pair (its own n-well at the tail), stage_n, rz_n, cc_n
3. cmfb1, copy_res, loads, cmfb2
4. cs1, cr1, gate_res, cs2, cr2

The first OTA's cell is 134.7 x 122.7 um and the second's 74.1 x 95.1 um. The Miller
capacitors' bottom plates (metal3) face the nulling resistors, so their capacitance to the
substrate loads zp and zn, where it forms a pole above 10 GHz with the resistor, and not the
outputs. The CMFB sense capacitors' bottom plates face cm1 and cm2 for the same reason.

Routes
------

Inside a group a net runs as one metal2 strap (0.4 um) along each row that it touches, in the
rows' 2 um tracks. Between groups it runs on metal3 across and metal2 down, from the centre of
one group to the centre of the next, 0.4 um wide and with no neighbour counted.

==== =================================================== ======= ======= ======== ========
Net  Connects                                            Metal2  Metal3  Ground   Partner
                                                         (um)    (um)    (fF)     (fF)
==== =================================================== ======= ======= ======== ========
o1   pair drains, loads, stage gates, rz, cmfb1, cs1     277.2   135.1   30.9     4.4
out  pload drains, stage drains, cc, cmfb2, cs2          274.8   188.3   39.4     none
tail tail drains, pair sources                           222.6   14.5    20.1     none
z    rz to cc, with cc's bottom plates                   0       14.1    19.7     none
cm1  cs1 bottom plates, gate_res, cmfb1                  17.2    37.3    7.7      none
cm2  cs2 bottom plates, gate_res, cmfb2                  17.2    43.3    9.6      none
==== =================================================== ======= ======= ======== ========

The table is the first OTA's, for each side. The second OTA's figures are:

==== ======= ======= ======== ========
Net  Metal2  Metal3  Ground   Partner
     (um)    (um)    (fF)     (fF)
==== ======= ======= ======== ========
o1   110.5   95.0    16.4     1.2
out  152.1   119.1   23.0     none
tail 90.6    9.4     8.5      none
z    0       10.1    3.7      none
cm1  16.4    27.5    5.3      none
cm2  16.4    32.5    6.6      none
==== ======= ======= ======== ========

Only o1p and o1n run side by side, in the pair's and the loads' common-centroid rows, and
their coupling is the partner column. The outputs run on opposite sides of the cell. Every
other neighbour of a strap (a source, gate or bias strap) is counted as ground.

Wire capacitance
----------------

The capacitance per length comes from the kit's Magic technology file for sky130A (its extract
section, style ngspice), which tools/floorplan.py reads under $PDK_ROOT: area capacitance to the
substrate, fringe per edge, and the sidewall capacitance between parallel lines, which Magic
divides by the spacing plus an offset. The file gives, per layer:

====== ============ =========== ===================
Layer  Area         Fringe      Sidewall, offset
       (aF/um2)     (aF/um)     (aF, um)
====== ============ =========== ===================
met2   17.5         37.76       50, 0.3
met3   12.37        40.99       74, 0.4
====== ============ =========== ===================

A 0.4 um strap between two others at 2 um pitch therefore has 32.7 aF/um to the substrate and
26.3 aF/um to each neighbour, and a lone 0.4 um trunk has 82.5 (met2) or 86.9 aF/um (met3). A
neighbour shields part of a line's fringe. The script takes the shielded share as
2/pi atan(s / 2.7 um) of the fringe at spacing s, a fit to Magic's own extraction of two parallel
metal2 lines with these rules (45.8 aF/um at 0.3 um spacing and 57.3 at 1.6 um for the outer
line). A MIM bottom plate adds its metal3 area and perimeter.

Not counted: the metal1 stubs from each contact column that cross under the straps (about
5 aF/um of strap), vias, and every device's own junction and gate capacitance, which the models
carry. Each trunk is taken centre to centre, which overstates the short ones. The groups hold
the unit counts after the replica and load-diode units moved into the OTAs.

Schematic estimates
-------------------

Each OTA's schematic carries these figures, rounded to 1 fF, under "wire load estimates". The
first OTA's come from the plan with its 0.5/2 um loads, whose wider rows lengthen o1 (doc/notes,
first OTA low-gm loads withdrawn), so they exceed the plan above by up to 7 fF on o1 and 2 fF on
each output, and were kept as they were simulated:

================= ============ =============
Element           First OTA    Second OTA
                  (fF)         (fF)
================= ============ =============
o1p, o1n to vssa  38           17
o1p to o1n        7            1
outp, outn        41           23
tail              21           8
zp, zn            20           4
cm1               9            6
cm2               11           7
================= ============ =============

Loop margins with the estimates
-------------------------------

With the estimates in, the first OTA's compensation was re-centred (see the note on OTA wire
estimates): ten 7 x 7 um MIM units a side for Cc, about 1.03 pF, against one 20 x 20 um
capacitor of 0.8 pF, and res_high_po_1p41 of l = 1.8 um for Rz (about 690 ohm at tt) against
res_high_po_0p69 of l = 0.5 um (about 760 ohm). The second OTA keeps its compensation. The
first OTA's first-stage loads were then the long narrow units (nfet 0.5/2 um), since withdrawn. The loop benches ran
in both modes without mismatch (build/run_r28, folders p24_loops_ff_hot, p24_loops_ss_cold, p24_loops_ss_hot, p24_loops_tt). Margins and common-mode margins
are in degrees, crossovers in MHz, and the crossover is that of the phase with the lower margin
(ph1 everywhere except the second OTA at tt in narrow mode, ph2).

===== ======= ==== ============= ========== =========
OTA   Corner  Mode Margin        Gain (dB)  CM margin
                   (crossover)
===== ======= ==== ============= ========== =========
1     tt      0    72.7 (124)    68.8       86.0
1     tt      1    77.4 (238)    66.7       76.9
1     ss_cold 0    86.9 (142)    70.2       86.3
1     ss_cold 1    73.4 (466)    69.3       76.4
1     ss_hot  0    77.4 (101)    68.2       84.6
1     ss_hot  1    84.6 (207)    65.4       71.9
1     ff_hot  0    63.4 (119)    66.4       85.9
1     ff_hot  1    67.6 (204)    62.9       77.2
2     tt      0    65.7 (143)    65.4       97.9
2     tt      1    65.8 (242)    65.8       98.7
2     ss_cold 0    70.8 (362)    67.0       98.3
2     ss_cold 1    73.7 (323)    67.8       99.1
2     ss_hot  0    71.1 (220)    66.0       96.8
2     ss_hot  1    70.2 (204)    66.0       97.7
2     ff_hot  0    60.4 (229)    63.4       97.8
2     ff_hot  1    58.3 (218)    63.4       98.8
===== ======= ==== ============= ========== =========

Before the change, without the estimates, the first OTA had 58.7 degrees at 543 MHz at ss_cold
in wide mode and 57.9 at 141 MHz at ff_hot in narrow mode, and the second OTA 61.7 at ff_hot in
wide mode (build/run_r28, base_ota1_ss_cold and base_ff_hot). The second OTA now has its least
margin there, 58.3 degrees, which is above the 58 that asks for a new compensation but leaves
3.3 degrees for what extraction adds beyond the estimates. The compensation changes no current.
The first OTA's narrow-mode current at tt is 0.737 mA (0.725 mA with the earlier loads).

The first integrator settles in 7.21 ns at tt, 8.82 ns at ss_cold, 7.90 ns at ss_hot and
6.96 ns at ff_hot (int1_settle, wide mode, build/run_r28, p24_settle_tt, p24_settle_ss_cold,
p24_settle_ss_hot and p24_settle_ff_hot), against the specification's 9 ns. The gain margin at
ss_cold in wide mode and the step bench were run with the earlier loads only (see the note on
OTA wire estimates).

When the second OTA's copy moved onto o1p and o1n (see the note on the second OTA's copy on its
first-stage outputs), its gates loaded o1 and its nulling resistor went from l = 4.5 um to 5 um.
Its least margin is then 57.9 degrees at ff_hot in wide mode (build/run_mm/v2_corners in the work
tree where the change was made), 0.8 degrees below the figure above, and 2.9 degrees above the
specification's 55.
