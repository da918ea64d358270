Clock generator edge rate at ss_hot
===================================

The clockgen bench gave a worst 10 to 90% edge of 0.280 ns at ss_hot in wide mode, against
0.239 ns at ss_cold. Widening the phase drivers' pfets did not move it, because the slowest
edges were the falling edges of gph1 and gph2, made by nor gates with 1 um nfets into 35 fF.
Those nor gates now use 2 um nfets and 8 um series pfets, and the worst edge is 0.223 ns
at ss_hot and 0.218 ns at ss_cold.
