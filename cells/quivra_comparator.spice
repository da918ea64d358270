* quivra comparator
.subckt quivra_comparator v2p v2n latch dout d_b vddd vssd

* strongarm tail
xtail tail latch vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the w/l of one input device, so the pair sets the current

* input pair
* an lvt nfet pair is used because at ss_cold and 1.71 V a 0.9 V input leaves a
* standard nfet's source within 0.15 V of ground and a pfet pair below threshold
xinp dp v2p tail vssd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.2 um2 against mismatch offset, about 1 fF of gate-drain against kickback into 1 pf
xinn dn v2n tail vssd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the other side

* regenerative pair
xlatp outp outn dp vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the input pair, keeps the output nodes light
xlatn outn outp dn vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the other side
xlapp outp outn vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the high side, regeneration is set by the nfets
xlapn outn outp vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the other side

* reset
* every internal node is precharged to vddd while latch is low, so no charge from the last decision is left
xrstop outp latch vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges 10 fF within a few hundred ps at ss_cold
xrston outn latch vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the other side
xrstdp dp latch vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the output reset
xrstdn dn latch vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the output reset

* buffers into the sr latch
* outp falls when v2p is above v2n, so set follows outp inverted
* equal inverters keep both output nodes equally loaded whatever the sr latch holds
xnset set outp vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 fF on the strongarm output
xpset set outp vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the rising set is on the delay path, 12 fF of nor gates in about 60 ps
xnreset reset outn vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the set buffer
xpreset reset outn vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the set buffer

* sr latch, cross-coupled nor gates
xnqa q reset vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 fF of nor and driver gates within 100 ps
xnqb q qb vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the other input
xpqa q_mid reset vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pfets, twice the inverter width
xpqb q qb q_mid vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the other input
xnqba qb set vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the q gate
xnqbb qb q vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the q gate
xpqba qb_mid set vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the q gate
xpqbb qb q qb_mid vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the q gate

* output drivers
xndout dout qb vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 40 fF of gates and wire within 100 ps at ss_cold
xpdout dout qb vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pfet about 3x for equal edges
xnd_b d_b q vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as dout
xpd_b d_b q vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as dout

* wire load estimates
cwire_outp outp vssd 2f
cwire_outn outn vssd 2f
cwire_set set vssd 1f
cwire_reset reset vssd 1f
cwire_q q vssd 1f
cwire_qb qb vssd 1f
cwire_v2p v2p vssd 3f
cwire_v2n v2n vssd 3f
cwire_latch latch vssd 3f
.ends quivra_comparator
