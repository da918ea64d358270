Second-stage common mode of the first OTA
=========================================

In the first loop run the outputs of the first OTA settled at 0.79 V instead of vcm
(build/run_ota/sim, run at 17:03). A switched-capacitor common-mode feedback only moves its
control node by the charge it stores, so the output level is off by the difference between the
control voltage that the loads need and the bias level stored on the refresh capacitors. The
pfet load bias came from a mirror of the load branch, about 6% short of the current set by the
replica, and only 27% of the load was under feedback, which gave 0.11 V of error.

The pfet load level is now made by a pfet diode that carries a copy of the replica current
(an nfet_01v8_lvt of the replica's size on vb1_rep), so the fixed 60% of the load matches the
second stage by construction. The other 40% is under feedback and uses l = 0.5 um to keep the
control node light.

The loads now use their diode's length (l = 1 um) and unit. Every first-stage load and 30 of the
first OTA's 56 pfet-load units are under feedback, every pfet load of the second OTA is, and the
pfet-load diode sits on a level shift (Second stages built from replica units).
