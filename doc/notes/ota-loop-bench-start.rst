Loop bench start and steady state
=================================

After the loop benches were rebuilt around the integrators' own sampler and reference switch
cells, the transient started in ph2 with the transfer switches open, so the sampling capacitors'
top plates floated at time zero. The operating point put the summing nodes near 0.05 V, and when
ph1 connected the top plates to vcmi the charge pulled vcmi to 0 V. vcmi and the summing nodes
had not recovered after 40 clocks (0.37 V against 0.42 V static), and the ac operating point
missed the transient by 55 mV (build/run_ota/t1, run at tt in wide mode).

The benches now start in ph1 with clear asserted, as the modulator does, so every plate sits on
a driven node at time zero and the summing nodes start at vcmi. Clear is released in ph1 of the
twelfth clock, after the common-mode loops have settled. A shorter clear (three clocks) left
0.4 V of differential state on v1 at ss_cold (build/run_ota/sw/tr2).

With a fixed decision the reference switches put the difference between the pfet and the nfet
switches' charge into the integrator at every ph2, and v1 ramped by about 1 mV a clock. The
bench decision now alternates every clock, changing early in ph1 as the comparator's does.

The switches' charge also moves vcmi from its static level. At ff_hot vcmi sat 16 mV lower in
the transient than in the op with the phases frozen, and op_match_mv read 16.2
(build/run_ota/d3_ff_hot). vcmi is now held at its transient level through a fifth hold, with
1 ohm in series in the op, and the match is 0.3 mV (build/run_ota/d4_ff_hot).
