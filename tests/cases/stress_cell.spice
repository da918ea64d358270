* small cell for the stress tests
.subckt boost in out vdd vss ph
xswitch in gate out bot sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ body on the boost capacitor's bottom plate
xcharge top gate vdd top sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xground bot ph 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_gate gate vss 5f
.ends boost
