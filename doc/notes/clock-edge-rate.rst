Clock generator edge rate at ss_hot
===================================

The clockgen bench gave a worst 10 to 90% edge of 0.280 ns at ss_hot in wide mode, against
0.239 ns at ss_cold. Widening the phase drivers' pfets did not move it, because the slowest
edges were the falling edges of gph1 and gph2, made by nor gates with 1 um nfets into 35 fF.
Those nor gates were widened to 2 um nfets and 8 um series pfets, which brought the worst edge
to 0.223 ns at ss_hot and 0.218 ns at ss_cold. The split gate drive that followed changed both
gates again (doc/notes, clock resonator phases).
