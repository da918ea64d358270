quivra ota1_noise: first ota's noise held on ci1 in its integrator's ph2 configuration, and cs1

.param fclk = {25.6e6 + 19.2e6*mode}
.param tclk = {1/fclk}
.param gap = 0.4n
.param delay = 0.25n
.param edge = 100p
.param nclear = 12

* supplies, references and bias
* both references sit at vcm in the transient, so every plate sees vcm in both phases and the integrator
* holds its state. the held ph2 configuration puts them back at their own levels (see below)
vvdda vdda 0 {vdd}
vvota vdda_ota 0 {vdd}
vvssa vssa 0 0
vvddd vddd 0 {vdd}
vvssd vssd 0 0
vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 25
cvcm vcm 0 100p
vvrefp vrefp_s 0 {vcm}
rvrefp vrefp_s vrefp 25
cvrefp vrefp 0 100p
vvrefn vrefn_s 0 {vcm}
rvrefn vrefn_s vrefn 25
cvrefn vrefn 0 100p
iiref vdda iref 10u
vmode mode_s 0 {mode*vdd}
rmode mode_s mode 50
xbias iref mode vcmi ib1 vdda vdda vssa quivra_bias $ the second ota's current returns to vdda

* clock period and reference levels, read back by the control block
vtclk tclk_n 0 {tclk}
rtclk tclk_n 0 1meg
vlevp levp 0 {vrefp}
rlevp levp 0 1meg
vlevn levn 0 {vrefn}
rlevn levn 0 1meg

* phases, ph1 first, 100 ps edges through 50 ohm
* starting in ph1 with clear asserted puts every capacitor plate on a driven node at time zero
* each dc value is the phase's level at time zero, and the ac runs alter it to freeze a phase
vph1 ph1_s 0 dc {vdd} pulse({vdd} 0 {tclk/2-gap-edge} {edge} {edge} {tclk/2+gap} {tclk})
rph1 ph1_s ph1 50
vph1b ph1b_s 0 dc 0 pulse(0 {vdd} {tclk/2-gap-edge} {edge} {edge} {tclk/2+gap} {tclk})
rph1b ph1b_s ph1_b 50
vph1d ph1d_s 0 dc {vdd} pulse({vdd} 0 {tclk/2-gap-edge+delay} {edge} {edge} {tclk/2+gap-delay} {tclk})
rph1d ph1d_s ph1d 50
vph1db ph1db_s 0 dc 0 pulse(0 {vdd} {tclk/2-gap-edge+delay} {edge} {edge} {tclk/2+gap-delay} {tclk})
rph1db ph1db_s ph1d_b 50
vph2 ph2_s 0 dc 0 pulse(0 {vdd} {tclk/2} {edge} {edge} {tclk/2-gap-2*edge} {tclk})
rph2 ph2_s ph2 50
vph2b ph2b_s 0 dc {vdd} pulse({vdd} 0 {tclk/2} {edge} {edge} {tclk/2-gap-2*edge} {tclk})
rph2b ph2b_s ph2_b 50
vph2d ph2d_s 0 dc 0 pulse(0 {vdd} {tclk/2} {edge} {edge} {tclk/2-gap-2*edge+delay} {tclk})
rph2d ph2d_s ph2d 50
vph2db ph2db_s 0 dc {vdd} pulse({vdd} 0 {tclk/2} {edge} {edge} {tclk/2-gap-2*edge+delay} {tclk})
rph2db ph2db_s ph2d_b 50
* the transfer phase stays low while clear is asserted
vph2t ph2t_s 0 dc 0 pulse(0 {vdd} {nclear*tclk+tclk/2} {edge} {edge} {tclk/2-gap-2*edge} {tclk})
rph2t ph2t_s ph2t 50

* clear for the first clocks, released inside ph1 and off the step grid
* it ties the summing nodes to vcmi, so the transient starts with their common mode defined
vclr clr_s 0 dc {vdd} pulse({vdd} 0 {nclear*tclk+tclk/4+0.013n} {edge} {edge} 1 2)
rclr clr_s clr 50
vclrb clrb_s 0 dc 0 pulse(0 {vdd} {nclear*tclk+tclk/4+0.013n} {edge} {edge} 1 2)
rclrb clrb_s clr_b 50

* resonator phases, idle in narrow mode
* derived from the main phases and scaled by mode, because a pulse source whose two levels are
* equal stalled the first time step in narrow mode. they follow the phases in the ac runs too
bgph1 gph1_s 0 v = {mode} * v(ph1_s)
rgph1 gph1_s gph1 50
bgph1b gph1b_s 0 v = {vdd} - {mode} * ({vdd} - v(ph1b_s))
rgph1b gph1b_s gph1_b 50
bgph2 gph2_s 0 v = {mode} * v(ph2_s)
rgph2 gph2_s gph2 50
bgph2b gph2b_s 0 v = {vdd} - {mode} * ({vdd} - v(ph2b_s))
rgph2b gph2b_s gph2_b 50
vgdis gdis_s 0 {vdd-mode*vdd}
rgdis gdis_s gdis 50

* decision alternating every clock, changing early in ph1 as the latch does
* a fixed decision integrates the difference between the pfet and nfet switches' charge at every ph2
vd d_s 0 dc {vdd} pulse({vdd} 0 {1n} {edge} {edge} {tclk-edge} {2*tclk})
rd d_s d 50
vdb db_s 0 dc 0 pulse(0 {vdd} {1n} {edge} {edge} {tclk-edge} {2*tclk})
rdb db_s d_b 50

* input at vcm through 100 ohm per side
rinp vcm inp 100
rinn vcm inn 100

* sampler and dac, the first integrator's own cells
xsampler inp inn platep platen topp topn vcmi ph1 ph1_b ph1d ph1d_b vdda vssa quivra_sampler
xdac platep platen d d_b ph2d ph2d_b vrefp vrefn vdda vssa vddd vssd quivra_refswitch

* from here to the resonator as in the first integrator, with the amplifier's inputs behind two zero sources
xtransp sumn ph2t topp vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtransn sump ph2t topn vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

xcip1 sumn v1p sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcip2 sumn v1p sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcip3 sumn v1p sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcip4 sumn v1p sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcin1 sump v1n sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcin2 sump v1n sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcin3 sump v1n sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcin4 sump v1n sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

xdut gatep gaten v1p v1n vcm ph1 ph1_b ph2 ph2_b ib1 vdda_ota vssa quivra_ota1

xclrsump sump clr vcmi vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclrsumn sumn clr vcmi vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclroutn v1p clr v1n vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclroutp v1p clr_b v1n vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* resonator as in the first integrator, v2 at vcm
xcgp gsp grp sky130_fd_pr__cap_mim_m3_1 w=4.36 l=4.36
xcgn gsn grn sky130_fd_pr__cap_mim_m3_1 w=4.36 l=4.36
xgsamppn vcm gph1 gsp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgsamppp vcm gph1_b gsp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgsampnn vcm gph1 gsn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgsampnp vcm gph1_b gsn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgtopp grp gph1 vcmi vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgtopn grn gph1 vcmi vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgrefpn gsp gph2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgrefpp gsp gph2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgrefnn gsn gph2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgrefnp gsn gph2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgretp grp gph2 sump vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgretn grn gph2 sumn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdissp gsp gdis vcmi vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdisrp grp gdis vcmi vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdissn gsn gdis vcmi vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdisrn grn gdis vcmi vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

cwire_topp topp vssa 20f
cwire_topn topn vssa 20f
cwire_sump sump vssa 15f
cwire_sumn sumn vssa 15f
cwire_v1p v1p vssa 30f
cwire_v1n v1n vssa 30f
cwire_gsp gsp vssa 2f
cwire_gsn gsn vssa 2f
cwire_grp grp vssa 2f
cwire_grn grn vssa 2f

* second integrator's input branch as in its cell, loading v1 in ph1
* its summing node is stood in by vcmi
xin2pn v1p ph1d plate2p vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xin2pp v1p ph1d_b plate2p vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin2nn v1n ph1d plate2n vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xin2np v1n ph1d_b plate2n vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcs2p plate2p top2p sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcs2n plate2n top2n sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xtop2p top2p ph1 vcmi vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtop2n top2n ph1 vcmi vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac2 plate2p plate2n d d_b ph2d ph2d_b vrefp vrefn vdda vssa vddd vssd quivra_refswitch
xtrans2p vcmi ph2t top2p vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtrans2n vcmi ph2t top2n vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cwire_plate2p plate2p vssa 10f
cwire_plate2n plate2n vssa 10f
cwire_top2p top2p vssa 8f
cwire_top2n top2n vssa 8f

* holds for the floating nodes, 1 gh to a source that the control block sets to the settled value
* holds in the clocked transient stopped it with timestep too small, so there each inductor is shorted
* by 1 ohm and reaches its node through 1 tohm. the op and ac runs open the short and close the path
lhsump hsumpr hsump 1g
rpsump hsumpr hsump 1
rhsump sump hsumpr 1e12
vhsump hsump 0 dc 0.42
lhsumn hsumnr hsumn 1g
rpsumn hsumnr hsumn 1
rhsumn sumn hsumnr 1e12
vhsumn hsumn 0 dc 0.42
lhcm1 hcm1r hcm1 1g
rpcm1 hcm1r hcm1 1
rhcm1 xdut.cm1 hcm1r 1e12
vhcm1 hcm1 0 dc 0.74
lhcm2 hcm2r hcm2 1g
rpcm2 hcm2r hcm2 1
rhcm2 xdut.cm2 hcm2r 1e12
vhcm2 hcm2 0 dc 0.58
* vcmi is held too, because the switches' charge moves it from its static level in the clocked transient
lhcmi hcmir hcmi 1g
rpcmi hcmir hcmi 1
rhcmi vcmi hcmir 1e12
vhcmi hcmi 0 dc 0.42

* voltage across ci1 on both sides, (v1p - sumn) - (v1n - sump), for the noise analysis only
eci_side ci_side 0 v1p sumn 1
eci_noise ci_noise ci_side v1n sump -1

* zero series sources at the ota inputs, the noise analysis's input
vinjp sump gatep dc 0 ac 0
vinjn sumn gaten dc 0 ac 0

* a second sampler, held open, with 1 v ac on its plates and its top plates on sources, whose
* currents give cs1 of the netlist that is simulated. its own vcmi keeps it off the bench's
xcsmeas vcm vcm platemp platemn topmp topmn cmimeas ph1 ph1_b ph1d ph1d_b vdda vssa quivra_sampler
vplatemp platemp 0 dc {vcm} ac 1
vplatemn platemn 0 dc {vcm} ac 1
vtopmp topmp 0 dc 0.42
vtopmn topmn 0 dc 0.42
vcmimeas cmimeas 0 dc 0.42

.ic v(xdut.o1p)=0.68 v(xdut.o1n)=0.68 v(v1p)={vcm} v(v1n)={vcm} v(xdut.cm1)=0.74 v(xdut.cm2)=0.58

* no klu, which breaks .noise
.options method=gear
.control
set num_threads=1
let ncyc = 40
let tc = @vtclk[dc]
* 47 ps keeps the clock edges off a whole number of maximum steps, where the run can stall
let tstep = 47p
let tstop = ncyc*tc
let supply = @vvdda[dc]
set vddv = $&supply
save v(sump) v(sumn) v(v1p) v(v1n) v(xdut.o1p) v(xdut.o1n) v(xdut.cm1) v(xdut.cm2) v(vcmi)
tran $&tstep $&tstop
rusage traniter tranpoints trantime
linearize
set lin_plot = $curplot
save all

* settled values at the end of the last ph2
let k2 = floor((ncyc*tc - 0.6n)/tstep)
let held = vector(7)
let index = 0
foreach node sump sumn xdut.cm1 xdut.cm2 v1p v1n vcmi
  let held[index] = v($node)[k2]
  let index = index + 1
end
let target1 = (v(xdut.o1p)[k2] + v(xdut.o1n)[k2])/2
let target2 = (held[4] + held[5])/2
let target3 = held[4] - held[5]
set target1 = $&target1
set target2 = $&target2
set target3 = $&target3

* ph2 frozen, holds closed
foreach hold sump sumn cm1 cm2
  alter rh$hold = 100k
  alter rp$hold = 1e15
end
alter rhcmi = 1
alter rpcmi = 1e15
foreach source vph1b vph1db vph2 vph2d vph2t vclrb
  alter $source dc = $vddv
end
foreach source vph1 vph1d vph2b vph2db vclr
  alter $source dc = 0
end
* references at their own levels, as the plates see them in ph2. at vcm the nfet switch to vrefn is
* nearly off at ss_cold, which leaves one plate floating and turns the tail's common-mode noise into
* differential noise across ci1
let refp = @vlevp[dc]
let refn = @vlevn[dc]
alter vvrefp dc = $&refp
alter vvrefn dc = $&refn
let hold0 = held[0]
let hold1 = held[1]
let hold2 = held[2]
let hold3 = held[3]
let hold6 = held[6]
alter vhsump dc = $&hold0
alter vhsumn dc = $&hold1
alter vhcm1 dc = $&hold2
alter vhcm2 dc = $&hold3
alter vhcmi dc = $&hold6
alter vtopmp dc = $&hold6
alter vtopmn dc = $&hold6
alter vcmimeas dc = $&hold6
set start1 = $&hold2
set start2 = $&hold3
set start3 = $&hold1

* held levels trimmed by a secant search until the first-stage and output levels equal the transient's
foreach pass 1 2
  foreach var 1 2 3
    if $var = 1
      set source = vhcm1
      set level = "(v(xdut.o1p) + v(xdut.o1n))/2"
      set target = $target1
      set xa = $start1
    end
    if $var = 2
      set source = vhcm2
      set level = "(v(v1p) + v(v1n))/2"
      set target = $target2
      set xa = $start2
    end
    if $var = 3
      set source = vhsumn
      set level = "v(v1p) - v(v1n)"
      set target = $target3
      set xa = $start3
    end
    alter $source dc = $xa
    op
    let error = $level - ($target)
    set fa = $&error
    let xb = $xa + 1e-4
    set xb = $&xb
    repeat 10
      alter $source dc = $xb
      op
      let error = $level - ($target)
      set fb = $&error
      let step = ($xb) - ($xa)
      let change = ($fb) - ($fa)
      if (abs(step) lt 1e-12) | (abs(change) lt 1e-15)
        break
      end
      let slope = change/step
      let xn = ($xb) - ($fb)/slope
      set xa = $xb
      set fa = $fb
      set xb = $&xn
    end
    alter $source dc = $xb
    if $var = 1
      set start1 = $xb
    end
    if $var = 2
      set start2 = $xb
    end
    if $var = 3
      set start3 = $xb
    end
  end
end
op
let offset_mv = 1e3*(v(v1p) - v(v1n) - $target3)
echo output offset against the transient $&offset_mv mV

* cs1 from the top-plate currents at 1 mhz
ac lin 1 1meg 1meg
let cs1_f = (imag(i(vtopmp)) + imag(i(vtopmn)))/2/(2*pi*1meg)
let cs1_f = abs(cs1_f)
set cs1_f = $&cs1_f

* noise across ci1, differential, integrated from 1 khz to 10 ghz
* the charge on ci1 is what the integrator keeps when ph2 ends. v1 also carries the noise of the
* summing node, which follows the ota's input and is not stored, so v1 alone reads about 1/beta^2 high
noise v(ci_noise) vinjp dec 20 1k 10g
let out_v2 = onoise_total^2
echo noise_ci_v2 = $&out_v2
echo cs1_f = $cs1_f

* the spectrum is in the plot before the integrated noise
setplot previous
set wr_singlescale
set wr_vecnames
wrdata ota1_noise.txt onoise_spectrum

* per-device summary over the whole band, for quivra.noise_summary
noise v(ci_noise) vinjp dec 20 1k 10g 1000
print all
.endc
.end
