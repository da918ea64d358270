Sampler bench accuracy
======================

The sampler bench measures SFDR from 64 held samples, and spurs more than 110 dB below the
fundamental are close to what the transient's error control can resolve. To show that the
figure is set by the circuit and not by the simulator, the bench was run at tt on the extracted
sampler twice, with the same netlists and a fixed copy of the clock generator and reference
switch: once as it stands (reltol = 1e-3, the ngspice default, with ``.tran 20p`` and no
maximum step) and once from a copy of the deck with ``reltol=1e-5`` and a maximum step of 5 ps.

=====================================  ==========  ==================================
Run                                    SFDR (dB)   Folder
=====================================  ==========  ==================================
default settings                       126.70      build/run_layout/default_tt2
reltol = 1e-5, maximum step 5 ps       126.48      build/run_layout/tight_tt2
=====================================  ==========  ==================================

The two agree within 0.3 dB, well inside the 3 dB allowed, so the bench keeps its default
settings. The tighter run took 6 min 53 s against 1 min 50 s. The same pair on the layout
with the earlier 13 um boost capacitors gave 115.11 dB and 115.06 dB
(build/run_layout/default_tt and build/run_layout/tight_tt).
