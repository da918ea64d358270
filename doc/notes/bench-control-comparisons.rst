Comparisons in bench control blocks
===================================

The clockgen bench chose its wide-mode checks with ``let wide = v(mode)[0] > half``. In an
ngspice control block ``>`` redirects output, so the line wrote a file named half and never
compared. Wide mode still worked only because v(mode) is 0 or vdd at time zero. The bench now
uses ``gt`` there. Inside an ``if`` condition ``>`` is read as a comparison (checked on a small
deck), so the benches' ``if`` lines were left as they are.

The ``ota-mismatch`` make target first ran the loop benches over mismatch samples without
``--at mode=0,1``. The decks need {mode}, so every sample run stopped with an undefined
parameter and gave no figure. The target now sets both modes, and its run
(build/run_ota/mismatch) gives all 32 runs their figures.
