* quivra input sampler
.subckt quivra_sampler inp inn platep platen topp topn vcmi ph1 ph1_b ph1d ph1d_b vdda vssa

* bootstrapped input switch, positive side
* the main, bottom-plate and ngp pull-down switches share one isolated p-well on cbotp,
* which is at the input while tracking and at vssa while holding
xmainp inp gp platep cbotp sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 50 ohm at ss_cold with 0.78 vdd of drive
xbotp inp gp cbotp cbotp sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts cbotp to the input within about 0.3 ns
xngap ngp gp cbotp cbotp sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds ngp at the input while tracking
xngbp ngp ph1d cbotp cbotp sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starts the boost while xoffp still holds gp, outpulls xngupp
xdisp cbotp holdp vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ holds cbotp near vssa while gp rises, body on vssa
xdropp cbotp ph1d_b vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pulls cbotp down with gp when the switch opens

* cbotp is released about 0.5 ns after ph1d rises, once gp is up, so the charge that lifts gp
* does not pull cbotp below vssa. the mim load keeps the kicks of ph1d and of the falling cbotp
* on holdp under 20 mv.
xholdpn holdp ph1d holdmidp vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum, for the larger hold capacitor
xholdpr holdmidp vdda vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the fall delay
xholdpp holdp ph1d vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow rise too, so cbotp falls after gp
xholdcp holdp vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 80 ff

* boost capacitor and its pfets, n-wells on ctopp
xcbootp ctopp cbotp sky130_fd_pr__cap_mim_m3_1 w=15.4 l=15.4 $ about 0.49 pf, so the boost with the extracted loads on gp and ctopp stays near 0.82 vdd
xchgp ctopp gp vdda ctopp sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharges the boost capacitor well within the hold phase
xtopp gp ngp ctopp ctopp sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate rise under 200 ps
xngupp ngp gp ctopp ctopp sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, loses to xngbp at turn-on

* gate pull-down, cascode in its own p-well with the body on its source
xcasp gp vdda casp casp sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice xoffp, so casp stays up while gp falls
xoffp casp ph1d_b vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gp falls in about 100 ps

* bootstrapped input switch, negative side, sized as the positive side
xmainn inn gn platen cbotn sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbotn inn gn cbotn cbotn sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xngan ngn gn cbotn cbotn sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xngbn ngn ph1d cbotn cbotn sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdisn cbotn holdn vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdropn cbotn ph1d_b vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xholdnn holdn ph1d holdmidn vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xholdnr holdmidn vdda vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xholdnp holdn ph1d vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xholdcn holdn vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcbootn ctopn cbotn sky130_fd_pr__cap_mim_m3_1 w=15.4 l=15.4
xchgn ctopn gn vdda ctopn sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtopn gn ngn ctopn ctopn sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xngupn ngn gn ctopn ctopn sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcasn gn vdda casn casn sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoffn casn ph1d_b vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sampling capacitors, cs1 = 3 pf per side in 1.5 pf units, top plate on the summing side
* the layout sets the four units in one row between two dummies shorted to vssa, which lvs drops
xcsp1 topp platep sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcsp2 topp platep sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcsn1 topn platen sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcsn2 topn platen sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* top plates to vcmi on ph1
xtopswp topp ph1 vcmi vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 60 to 75 ohm at ss_cold over 0.3 to 0.5 v
xtopswn topn ph1 vcmi vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends quivra_sampler
