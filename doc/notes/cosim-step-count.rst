Whole-modulator run time with the event-driven logic
====================================================

With quivra_control in the loop through d_cosim, each whole-modulator run took about twice the
time points and CPU time of the same run before the logic was in it. At tt the full mod_dc run
took 157,762 time points and 606 s of analysis time in narrow mode, and 159,289 points and 597 s
in wide mode (build/run_lead/base_a).

Cause
-----

Shortened copies of the wide-mode deck, 40 clocks after ready at tt, were run one at a time
(build/run_lead/speed, output folders out to out5). Each changes one thing against the deck as it
was.

=============================================================== ============ ==============
variant                                                         time points  analysis time
=============================================================== ============ ==============
deck as it was                                                  45,329       145 s
no event-driven instance, logic outputs from plain sources      23,344       84 s
logic clocked from a bench source of its own                    45,326       138 s
logic inputs bridged, its outputs left unconnected              45,484       138 s
no decision edges into the logic                                45,373       146 s
bridge input delays 0.3 ns and a 0.3 ns logic delay             45,341       142 s
bridge input delays 1 ps                                        45,337       143 s
one adc_bridge on a grounded input and nothing else             47,107       143 s
trtol raised to 20 in .options                                  45,329       145 s
=============================================================== ============ ==============

The count does not follow the events. A single bridge whose input never moves doubles it, and a
trtol in .options changes nothing. When a circuit holds any event-driven instance, ngspice sets
the truncation error tolerance trtol to 1 in place of its default of 7, unless the shell variable
xtrtol is set. Every edge of the clock generator and the switches is then taken in steps of 5 to
15 ps for about 1.2 ns after each clk edge, against about 20 ps without the logic. The points
between edges are unchanged.

Fix
---

mod_dc sets ``xtrtol=7`` before its transient, the tolerance that every analog-only bench and the
whole-modulator runs before the logic ran with. The agree bench runs the same deck. The full run
at tt then takes 83,271 points and 266 s in narrow mode, and 77,909 points and 260 s in wide mode
(build/run_lead/xtrtol in the lead's work tree).

The bitstream of a delta-sigma loop moves by single decisions under any change of the numerics.
Against the run with trtol at 1, one decision of the 256 differs in each mode, so the mean error
reads 0 instead of 0.78% FS in narrow mode and 0.78 instead of 0 in wide mode. Power moves from
2.7331 to 2.7302 mW and from 4.4171 to 4.4138 mW, and start-up stays at 2.094 and 2.072 us. A run
with xtrtol at 7 and reltol tightened to 1e-4 is recorded in doc/signoff_time.rst beside both.
