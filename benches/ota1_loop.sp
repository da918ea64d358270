quivra ota1_loop: first ota in its integrator's ph1 and ph2 configurations

.param fclk = {25.6e6 + 19.2e6*mode}
.param tclk = {1/fclk}
.param gap = 0.4n
.param edge = 100p

* supplies, references and bias
vvdda vdda 0 {vdd}
vvota vdda_ota 0 {vdd}
vvssa vssa 0 0
vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 25
cvcm vcm 0 100p
iiref vdda iref 10u
vmode mode_s 0 {mode*vdd}
rmode mode_s mode 50
xbias iref mode vcmi vb1_tail vb1_load vb1_rep vb1_pload vb2_tail vb2_load vb2_rep vb2_pload vdda vssa quivra_bias

* clock period, read back by the control block
vtclk tclk_n 0 {tclk}
rtclk tclk_n 0 1meg

* phases, ph2 first, 100 ps edges through 50 ohm
* each dc value is the phase's level at time zero, and the ac runs alter it to freeze a phase
vph1 ph1_s 0 dc 0 pulse(0 {vdd} {tclk/2} {edge} {edge} {tclk/2-gap-2*edge} {tclk})
rph1 ph1_s ph1 50
vph1b ph1b_s 0 dc {vdd} pulse({vdd} 0 {tclk/2} {edge} {edge} {tclk/2-gap-2*edge} {tclk})
rph1b ph1b_s ph1_b 50
vph2 ph2_s 0 dc {vdd} pulse({vdd} 0 {tclk/2-gap-edge} {edge} {edge} {tclk/2+gap} {tclk})
rph2 ph2_s ph2 50
vph2b ph2b_s 0 dc 0 pulse(0 {vdd} {tclk/2-gap-edge} {edge} {edge} {tclk/2+gap} {tclk})
rph2b ph2b_s ph2_b 50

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
vclr clr_s 0 0
rclr clr_s clr 50
vclrb clrb_s 0 {vdd}
rclrb clrb_s clr_b 50

* sampling capacitors, 3 pf per side
* the plates see vcm in both phases, so the integrator holds its state and the loop reaches a steady state
xcsp1 platep topp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcsp2 platep topp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcsn1 platen topn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcsn2 platen topn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
rplatep vcm platep 100
rplaten vcm platen 100
xtopp topp ph1 vcmi vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtopn topn ph1 vcmi vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* transfer switches and integrating capacitors, as in the first integrator
xtransp sumn ph2 topp vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtransn sump ph2 topn vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcip1 sumn v1p sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcip2 sumn v1p sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcip3 sumn v1p sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcip4 sumn v1p sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcin1 sump v1n sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcin2 sump v1n sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcin3 sump v1n sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcin4 sump v1n sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* amplifier, inputs behind the loop injection sources
xdut gatep gaten v1p v1n vcm ph1 ph1_b ph2 ph2_b vb1_tail vb1_load vb1_rep vb1_pload vdda_ota vssa quivra_ota1

* clear switches, open
xclrsum sump clr sumn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclroutn v1p clr v1n vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclroutp v1p clr_b v1n vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* resonator, cg = 38 ff per side, v2 at vcm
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

* second integrator's sampling capacitors, 0.5 pf per side on v1 in ph1
xin2pn v1p ph1 plate2p vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xin2pp v1p ph1_b plate2p vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin2nn v1n ph1 plate2n vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xin2np v1n ph1_b plate2n vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcs2p plate2p top2p sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcs2n plate2n top2n sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xtop2p top2p ph1 vcmi vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtop2n top2n ph1 vcmi vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* in ph2 the plates go to a reference and the top plates to the second summing node, both stood in by vcm and vcmi
xref2pn plate2p ph2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref2pp plate2p ph2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref2nn plate2n ph2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref2np plate2n ph2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsum2p top2p ph2 vcmi vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsum2n top2n ph2 vcmi vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* wire load estimates, as in the integrators
cwire_topp topp vssa 20f
cwire_topn topn vssa 20f
cwire_sump sump vssa 15f
cwire_sumn sumn vssa 15f
cwire_v1p v1p vssa 30f
cwire_v1n v1n vssa 30f
cwire_plate2p plate2p vssa 10f
cwire_plate2n plate2n vssa 10f

* holds for the floating nodes, 1 gh to a source that the control block sets to the settled value
* each source starts near the typical settled level, and the node moves freely during the transient
* the 100 kohm in series keeps ngspice's hspice mode from stalling at the first time step
lhsump sump hsumpr 1g
rhsump hsumpr hsump 100k
vhsump hsump 0 dc 0.42
lhsumn sumn hsumnr 1g
rhsumn hsumnr hsumn 100k
vhsumn hsumn 0 dc 0.42
lhcm1 xdut.cm1 hcm1r 1g
rhcm1 hcm1r hcm1 100k
vhcm1 hcm1 0 dc 0.74
lhcm2 xdut.cm2 hcm2r 1g
rhcm2 hcm2r hcm2 100k
vhcm2 hcm2 0 dc 0.58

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

* start the first stage near the replica level and the outputs at vcm, so every cmfb capacitor starts near its settled charge
.ic v(xdut.o1p)=0.68 v(xdut.o1n)=0.68 v(v1p)={vcm} v(v1n)={vcm}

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
save v(sump) v(sumn) v(v1p) v(v1n) v(xdut.o1p) v(xdut.o1n) v(xdut.cm1) v(xdut.cm2) v(xdut.cg1) v(xdut.cg2) v(xdut.tail) v(vcmi) v(vb1_load) v(vb1_pload) i(vvota) v(rcopy) v(mode)
tran $&tstep $&tstop
linearize
set lin_plot = $curplot
save all
let mode_on = v(mode)[0] gt supply/2
let gon = mode_on*supply
let goff = supply - gon
set gon = $&gon
set goff = $&goff
let i2_nominal = 275u + 275u*mode_on

* settled values at the end of the last ph2 and ph1
let k2 = floor(((ncyc - 1)*tc + tc/2 - 0.6n)/tstep)
let k1 = floor(((ncyc - 1)*tc + tc - 0.6n)/tstep)
let kstart = floor((ncyc - 1)*tc/tstep)
let kstop = floor(ncyc*tc/tstep) - 1
let idd_ma = -1e3*mean(i(vvota)[kstart,kstop])
let settled2 = vector(14)
let settled1 = vector(14)
let index = 0
foreach node sump sumn xdut.cm1 xdut.cm2 v1p v1n xdut.o1p xdut.o1n xdut.cg1 xdut.cg2 xdut.tail vcmi vb1_load vb1_pload
  let settled2[index] = v($node)[k2]
  let settled1[index] = v($node)[k1]
  let index = index + 1
end
let drift = 1e3*abs(v(v1p)[k2] + v(v1n)[k2] - v(v1p)[k2 - floor(tc/tstep)] - v(v1n)[k2 - floor(tc/tstep)])/2
let rgate = v(rcopy)[k2]/1u
set rgate = $&rgate
set i2_nominal = $&i2_nominal

set worst_pm = 1000
set worst_cm_pm = 1000
set gain_db = 1000
set op_match_mv = 0
set i2_ratio = 0
set crossover_mhz = 0
set worst_phase = 0
set failed = 0

* ac in each phase, switches frozen and floating nodes held at their settled values
foreach phase 2 1
  setplot $lin_plot
  if $phase = 2
    alter vph1 dc = 0
    alter vph1b dc = $vddv
    alter vph2 dc = $vddv
    alter vph2b dc = 0
    let held = settled2
  else
    alter vph1 dc = $vddv
    alter vph1b dc = 0
    alter vph2 dc = 0
    alter vph2b dc = $vddv
    let held = settled1
  end
  let hold0 = held[0]
  let hold1 = held[1]
  let hold2 = held[2]
  let hold3 = held[3]
  alter vhsump dc = $&hold0
  alter vhsumn dc = $&hold1
  alter vhcm1 dc = $&hold2
  alter vhcm2 dc = $&hold3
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
  let opv = vector(14)
  let index = 0
  foreach node sump sumn xdut.cm1 xdut.cm2 v1p v1n xdut.o1p xdut.o1n xdut.cg1 xdut.cg2 xdut.tail vcmi vb1_load vb1_pload
    let opv[index] = v($node)
    let index = index + 1
  end
  let match = 1e3*vecmax(abs(opv - {$lin_plot}.held))
  if match gt $op_match_mv
    set op_match_mv = $&match
  end
  let i2 = (@m.xdut.xcsp.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xcsn.msky130_fd_pr__nfet_01v8_lvt[id])/2
  let ratio = i2/$i2_nominal
  if ratio gt $i2_ratio
    set i2_ratio = $&ratio
  end
  echo phase $phase op match $&match mV, second stage $&i2 A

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
  echo i2_ratio = $i2_ratio
  echo idd_ma = $&idd_ma
  echo op_match_mv = $op_match_mv
  echo cm_drift_mv = $&drift
else
  echo a loop measurement failed, no figures printed
end
.endc
.end
