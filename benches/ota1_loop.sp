quivra ota1_loop: first ota in its integrator's ph1 and ph2 configurations

.param fclk = {25.6e6 + 19.2e6*mode}
.param tclk = {1/fclk}
.param gap = 0.4n
.param delay = 0.25n
.param edge = 100p
.param nclear = 12

* supplies, references and bias
* both references sit at vcm, so every plate sees vcm in both phases and the integrator holds its state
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

* clock period, read back by the control block
vtclk tclk_n 0 {tclk}
rtclk tclk_n 0 1meg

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

* from here to the resonator as in the first integrator, with the amplifier's inputs behind the loop injection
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

* loop injection, zero at dc
* differential loop: series sources at the ota inputs and shunt currents into the summing nodes
vinjp sump gatep dc 0 ac 0
vinjn sumn gaten dc 0 ac 0
ishp 0 sump dc 0 ac 0
ishn 0 sumn dc 0 ac 0
* common-mode loops: currents across the gate resistors and into their sense ends
iser1 xdut.cm1 xdut.cg1 dc 0 ac 0
ish1 0 xdut.cm1 dc 0 ac 0
iser2 xdut.cm2 xdut.cg2 dc 0 ac 0
ish2 0 xdut.cm2 dc 0 ac 0
* a copy of the gate resistor gives its value
xrcopy rcopy 0 vssa sky130_fd_pr__res_high_po_0p69 l=1.4
ircopy 0 rcopy 1u

* start the first stage near the replica level, the outputs at vcm and the cmfb nodes near their levels
.ic v(xdut.o1p)=0.68 v(xdut.o1n)=0.68 v(v1p)={vcm} v(v1n)={vcm} v(xdut.cm1)=0.74 v(xdut.cm2)=0.58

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
save v(sump) v(sumn) v(v1p) v(v1n) v(xdut.o1p) v(xdut.o1n) v(xdut.cm1) v(xdut.cm2) v(xdut.cg1) v(xdut.cg2) v(xdut.tail) v(vcmi) v(xdut.vb1_load) v(xdut.vb1_pload) v(xdut.vb1_rep) i(vvota) v(rcopy) v(mode)
tran $&tstep $&tstop
rusage traniter tranpoints trantime
linearize
set lin_plot = $curplot
save all
let mode_on = v(mode)[0] gt supply/2
* 55 replica units at 5 ua in narrow mode and 11.7 ua in wide mode
let i2_nominal = 275u + 366.7u*mode_on

* settled values at the end of the last ph1 and ph2
let k1 = floor(((ncyc - 1)*tc + tc/2 - 0.6n)/tstep)
let k2 = floor((ncyc*tc - 0.6n)/tstep)
let kstart = floor((ncyc - 1)*tc/tstep)
let kstop = floor(ncyc*tc/tstep) - 1
let idd_ma = -1e3*mean(i(vvota)[kstart,kstop])
let settled2 = vector(15)
let settled1 = vector(15)
let index = 0
foreach node sump sumn xdut.cm1 xdut.cm2 v1p v1n xdut.o1p xdut.o1n xdut.cg1 xdut.cg2 xdut.tail vcmi xdut.vb1_load xdut.vb1_pload xdut.vb1_rep
  let settled2[index] = v($node)[k2]
  let settled1[index] = v($node)[k1]
  let index = index + 1
end
let drift = 1e3*abs(v(v1p)[k2] + v(v1n)[k2] - v(v1p)[k2 - floor(tc/tstep)] - v(v1n)[k2 - floor(tc/tstep)])/2
let rgate = v(rcopy)[k2]/1u
set rgate = $&rgate
set i2_nominal = $&i2_nominal

* the holds close for the op and ac runs
foreach hold sump sumn cm1 cm2
  alter rh$hold = 100k
  alter rp$hold = 1e15
end
alter rhcmi = 1
alter rpcmi = 1e15

set worst_pm = 1000
set worst_cm_pm = 1000
set gain_db = 1000
set op_match_mv = 0
set i2_ratio = 1
set crossover_mhz = 0
set worst_phase = 0
set failed = 0
set sat_margin = 1000
set sat_device = none
set cg1_offset = 0
set cg2_offset = 0

* ota devices with their kit models, for the operating-point table
set devices = ( xtail.msky130_fd_pr__pfet_01v8 xinp.msky130_fd_pr__pfet_01v8_lvt xinn.msky130_fd_pr__pfet_01v8_lvt xldcp.msky130_fd_pr__nfet_01v8 xldcn.msky130_fd_pr__nfet_01v8 xcsp.msky130_fd_pr__nfet_01v8_lvt xcsn.msky130_fd_pr__nfet_01v8_lvt xpfp.msky130_fd_pr__pfet_01v8 xpfn.msky130_fd_pr__pfet_01v8 xpcp.msky130_fd_pr__pfet_01v8 xpcn.msky130_fd_pr__pfet_01v8 )

* ac in each phase, switches frozen and floating nodes held at their settled values
foreach phase 2 1
  setplot $lin_plot
  if $phase = 2
    set high = ( vph1b vph1db vph2 vph2d vph2t vclrb )
    set low = ( vph1 vph1d vph2b vph2db vclr )
    let held = settled2
  else
    set high = ( vph1 vph1d vph2b vph2db vclrb )
    set low = ( vph1b vph1db vph2 vph2d vph2t vclr )
    let held = settled1
  end
  foreach source $high
    alter $source dc = $vddv
  end
  foreach source $low
    alter $source dc = 0
  end
  let hold0 = held[0]
  let hold1 = held[1]
  let hold2 = held[2]
  let hold3 = held[3]
  alter vhsump dc = $&hold0
  alter vhsumn dc = $&hold1
  alter vhcm1 dc = $&hold2
  alter vhcm2 dc = $&hold3
  let hold11 = held[11]
  alter vhcmi dc = $&hold11
  let target1 = (held[6] + held[7])/2
  let target2 = (held[4] + held[5])/2
  let target3 = held[4] - held[5]
  set target1 = $&target1
  set target2 = $&target2
  set target3 = $&target3
  set start1 = $&hold2
  set start2 = $&hold3
  set start3 = $&hold1

  * the common-mode loops are open at dc with their control nodes held, so the held levels are trimmed
  * by a secant search until the first-stage and output levels equal the transient's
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
  let opv = vector(15)
  let index = 0
  foreach node sump sumn xdut.cm1 xdut.cm2 v1p v1n xdut.o1p xdut.o1n xdut.cg1 xdut.cg2 xdut.tail vcmi xdut.vb1_load xdut.vb1_pload xdut.vb1_rep
    let opv[index] = v($node)
    let index = index + 1
  end
  let match = 1e3*vecmax(abs(opv - {$lin_plot}.held))
  if match gt $op_match_mv
    set op_match_mv = $&match
  end
  let i2 = (@m.xdut.xcsp.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xcsn.msky130_fd_pr__nfet_01v8_lvt[id])/2
  let ratio = i2/$i2_nominal
  if abs(ratio - 1) gt abs($i2_ratio - 1)
    set i2_ratio = $&ratio
  end
  let offset1 = 1e3*(v(xdut.cg1) - v(xdut.vb1_load))
  let offset2 = 1e3*(v(xdut.cg2) - v(xdut.vb1_pload))
  if abs(offset1) gt abs($cg1_offset)
    set cg1_offset = $&offset1
  end
  if abs(offset2) gt abs($cg2_offset)
    set cg2_offset = $&offset2
  end
  echo phase $phase op match $&match mV, second stage $&i2 A, cg1 offset $&offset1 mV, cg2 offset $&offset2 mV

  * operating point of every ota device, margin = vds - vdsat
  echo phase $phase device id vgs vds vdsat margin gm/id
  foreach dev $devices
    let did = abs(@m.xdut.{$dev}[id])
    let dvgs = abs(@m.xdut.{$dev}[vgs])
    let dvds = abs(@m.xdut.{$dev}[vds])
    let dvdsat = abs(@m.xdut.{$dev}[vdsat])
    let dgmid = @m.xdut.{$dev}[gm]/did
    let dmargin = 1e3*(dvds - dvdsat)
    echo oprow $phase $dev $&did $&dvgs $&dvds $&dvdsat $&dmargin $&dgmid
    if dmargin lt $sat_margin
      set sat_margin = $&dmargin
      set sat_device = $dev
    end
  end

  * differential loop, voltage then current injection
  alter vinjp acmag = 0.5
  alter vinjn acmag = 0.5
  alter vinjn acphase = 180
  ac dec 20 100 10g
  let vx = v(gatep) - v(gaten)
  let vy = v(sump) - v(sumn)
  let tv = -vy/vx
  let adm = (v(v1p) - v(v1n))/vx
  let a0_db = db(adm[0])
  set a0_db = $&a0_db
  set tv_plot = $curplot
  alter vinjp acmag = 0
  alter vinjn acmag = 0
  alter ishp acmag = 0.5
  alter ishn acmag = 0.5
  alter ishn acphase = 180
  ac dec 20 100 10g
  let ix = (i(vinjp) - i(vinjn))/2
  let iy = 0.5 - ix
  let ti = iy/ix
  let tloop = ({$tv_plot}.tv*ti - 1)/({$tv_plot}.tv + ti + 2)
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)
  let fc = -1
  let pc = -1e3
  meas ac fc when tdb=0 fall=1
  meas ac pc find tph at=$&fc
  if (fc lt 0) | (pc < -900)
    set failed = 1
  end
  let pm = 180 + pc
  echo phase $phase differential: gain $a0_db dB, crossover $&fc Hz, margin $&pm deg
  alter ishp acmag = 0
  alter ishn acmag = 0
  if $a0_db lt $gain_db
    set gain_db = $a0_db
  end
  let fmhz = fc/1e6
  set crossover$phase = $&fmhz
  if pm lt $worst_pm
    set worst_pm = $&pm
    let fmhz = fc/1e6
    set crossover_mhz = $&fmhz
    set worst_phase = $phase
  end

  * common-mode loops across the gate resistors
  foreach loop 1 2
    alter iser$loop acmag = 1m
    ac dec 20 100 10g
    let vy = v(xdut.cm$loop)
    let vx = vy + 1m*$rgate
    let tv = -vy/vx
    set tv_plot = $curplot
    alter iser$loop acmag = 0
    alter ish$loop acmag = 1m
    ac dec 20 100 10g
    let ix = (v(xdut.cm$loop) - v(xdut.cg$loop))/$rgate
    let iy = 1m - ix
    let ti = iy/ix
    let tloop = ({$tv_plot}.tv*ti - 1)/({$tv_plot}.tv + ti + 2)
    let tdb = db(tloop)
    let tph = 180/pi*cph(tloop)
    let tdb0 = tdb[0]
    let fc = -1
    let pc = -1e3
    meas ac fc when tdb=0 fall=1
    meas ac pc find tph at=$&fc
    if (fc lt 0) | (pc < -900)
      set failed = 1
    end
    let pm = 180 + pc
    echo phase $phase common-mode loop $loop: low-frequency $&tdb0 dB, crossover $&fc Hz, margin $&pm deg
    alter ish$loop acmag = 0
    if pm lt $worst_cm_pm
      set worst_cm_pm = $&pm
    end
  end
end

setplot $lin_plot
if $failed = 0
  echo gain_db = $gain_db
  echo pm_deg = $worst_pm
  echo cm_pm_deg = $worst_cm_pm
  echo crossover_mhz = $crossover_mhz
  echo pm_phase = $worst_phase
  echo crossover_ph1_mhz = $crossover1
  echo crossover_ph2_mhz = $crossover2
  echo i2_ratio = $i2_ratio
  echo sat_margin_mv = $sat_margin
  echo sat_device $sat_device
  echo cg1_offset_mv = $cg1_offset
  echo cg2_offset_mv = $cg2_offset
  echo idd_ma = $&idd_ma
  echo op_match_mv = $op_match_mv
  echo cm_drift_mv = $&drift
else
  echo a loop measurement failed, no figures printed
end
.endc
.end
