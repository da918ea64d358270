quivra clock generator with switch gate loads

.param fclk = {25.6e6 + 19.2e6*mode}
.param period = {1/fclk}

* supplies and inputs
vddd vddd 0 {vdd}
vssd vssd 0 0
vmode mode 0 {mode*vdd}
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p {period/2-1e-10} {period})
rclk clk_source clk 50
* clear edges sit a quarter period after a rising clk. at 0.3 periods each edge ended an exact
* number of 5 ps steps before the falling clk in narrow mode, and the run stopped there
vclear clear_source 0 pwl(0 {vdd} {5.25*period} {vdd} {5.25*period+1e-10} 0 {9.25*period} 0 {9.25*period+1e-10} {vdd})
rclear clear_source clear_n 50

xclockgen clk clear_n mode ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph2t ph2t_b clr clr_b
+ gph1 gph1_b gph2 gph2_b gdis gdis_b latch vddd vssd quivra_clockgen

* switch gate loads
cph1 ph1 0 300f
cph1_b ph1_b 0 300f
cph1d ph1d 0 300f
cph1d_b ph1d_b 0 300f
cph2 ph2 0 200f
cph2_b ph2_b 0 200f
cph2d ph2d 0 300f
cph2d_b ph2d_b 0 300f
cph2t ph2t 0 200f
cph2t_b ph2t_b 0 200f
cclr clr 0 200f
cclr_b clr_b 0 200f
cgph1 gph1 0 30f
cgph1_b gph1_b 0 30f
cgph2 gph2 0 30f
cgph2_b gph2_b 0 30f
cgdis gdis 0 30f
cgdis_b gdis_b 0 30f
clatch latch 0 100f

.control
save vddd clk mode clear_n ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph2t ph2t_b clr clr_b gph1 gph1_b gph2 gph2_b gdis gdis_b latch
let stop_time = 13*@vclk[pulse][6]
tran 5p $&stop_time
rusage traniter tranpoints trantime

let supply = v(vddd)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let wide = v(mode)[0] gt half
if wide
  let period = 1/44.8e6
else
  let period = 1/25.6e6
end
let ph1_window = 3.25*period
let ph2_window = 2.75*period
let failures = 0

* phase timing before clear
let tmp_gap12 = 1e30
meas tran tmp_gap12 trig v(ph1) val=$&half fall=1 td=$&ph1_window targ v(ph2) val=$&half rise=1 td=$&ph1_window
let tmp_gap21 = 1e30
meas tran tmp_gap21 trig v(ph2) val=$&half fall=1 td=$&ph2_window targ v(ph1) val=$&half rise=1 td=$&ph2_window
let tmp_ph1d = 1e30
meas tran tmp_ph1d trig v(ph1) val=$&half fall=1 td=$&ph1_window targ v(ph1d) val=$&half fall=1 td=$&ph1_window
let tmp_ph2d = 1e30
meas tran tmp_ph2d trig v(ph2) val=$&half fall=1 td=$&ph2_window targ v(ph2d) val=$&half fall=1 td=$&ph2_window
let tmp_ph1d_ph2 = 1e30
meas tran tmp_ph1d_ph2 trig v(ph1d) val=$&half fall=1 td=$&ph1_window targ v(ph2) val=$&half rise=1 td=$&ph1_window
let tmp_ph2d_ph1 = 1e30
meas tran tmp_ph2d_ph1 trig v(ph2d) val=$&half fall=1 td=$&ph2_window targ v(ph1) val=$&half rise=1 td=$&ph2_window
let tmp_latch_rise = 1e30
meas tran tmp_latch_rise trig v(ph2) val=$&half fall=1 td=$&ph2_window targ v(latch) val=$&half rise=1 td=$&ph2_window
let tmp_latch_fall = 1e30
meas tran tmp_latch_fall trig v(latch) val=$&half fall=1 td=$&ph1_window targ v(ph2) val=$&half rise=1 td=$&ph1_window

if tmp_gap12 > 1e29 | tmp_gap21 > 1e29 | tmp_ph1d > 1e29 | tmp_ph2d > 1e29
  let failures = failures + 1
else
  let gap_ns = 1e9*min(tmp_gap12, tmp_gap21)
  let gap_max_ns = 1e9*max(tmp_gap12, tmp_gap21)
  let ph1d_delay_ns = 1e9*tmp_ph1d
  let ph2d_delay_ns = 1e9*tmp_ph2d
  print gap_ns gap_max_ns ph1d_delay_ns ph2d_delay_ns
end
if tmp_ph1d_ph2 > 1e29 | tmp_ph2d_ph1 > 1e29 | tmp_latch_rise > 1e29 | tmp_latch_fall > 1e29
  let failures = failures + 1
else
  let delayed_gap_ns = 1e9*min(tmp_ph1d_ph2, tmp_ph2d_ph1)
  let latch_after_ph2_ns = 1e9*tmp_latch_rise
  let latch_before_ph2_ns = 1e9*tmp_latch_fall
  print delayed_gap_ns latch_after_ph2_ns latch_before_ph2_ns
end

* resonator phase timing in wide mode
if wide
  let tmp_res12 = 1e30
  meas tran tmp_res12 trig v(gph1) val=$&half fall=1 td=$&ph1_window targ v(gph2) val=$&half rise=1 td=$&ph1_window
  let tmp_res21 = 1e30
  meas tran tmp_res21 trig v(gph2) val=$&half fall=1 td=$&ph2_window targ v(gph1) val=$&half rise=1 td=$&ph2_window
  let tmp_res12_b = 1e30
  meas tran tmp_res12_b trig v(gph1_b) val=$&half rise=1 td=$&ph1_window targ v(gph2_b) val=$&half fall=1 td=$&ph1_window
  let tmp_res21_b = 1e30
  meas tran tmp_res21_b trig v(gph2_b) val=$&half rise=1 td=$&ph2_window targ v(gph1_b) val=$&half fall=1 td=$&ph2_window
  let tmp_gph1_rise = 1e30
  meas tran tmp_gph1_rise trig v(ph1) val=$&half rise=1 td=$&ph2_window targ v(gph1) val=$&half rise=1 td=$&ph2_window
  let tmp_gph1_fall = 1e30
  meas tran tmp_gph1_fall trig v(ph1) val=$&half fall=1 td=$&ph1_window targ v(gph1) val=$&half fall=1 td=$&ph1_window
  let tmp_gph2_rise = 1e30
  meas tran tmp_gph2_rise trig v(ph2) val=$&half rise=1 td=$&ph1_window targ v(gph2) val=$&half rise=1 td=$&ph1_window
  let tmp_gph2_fall = 1e30
  meas tran tmp_gph2_fall trig v(ph2) val=$&half fall=1 td=$&ph2_window targ v(gph2) val=$&half fall=1 td=$&ph2_window
  if tmp_res12 > 1e29 | tmp_res21 > 1e29 | tmp_res12_b > 1e29 | tmp_res21_b > 1e29
    let failures = failures + 1
  else
    let res_gap_ns = 1e9*min(tmp_res12, tmp_res21)
    let res_gap_b_ns = 1e9*min(tmp_res12_b, tmp_res21_b)
    print res_gap_ns res_gap_b_ns
  end
  if tmp_gph1_rise > 1e29 | tmp_gph1_fall > 1e29 | tmp_gph2_rise > 1e29 | tmp_gph2_fall > 1e29
    let failures = failures + 1
  else
    let gph1_rise_delay_ns = 1e9*tmp_gph1_rise
    let gph1_fall_delay_ns = 1e9*tmp_gph1_fall
    let gph2_rise_delay_ns = 1e9*tmp_gph2_rise
    let gph2_fall_delay_ns = 1e9*tmp_gph2_fall
    print gph1_rise_delay_ns gph1_fall_delay_ns gph2_rise_delay_ns gph2_fall_delay_ns
  end
end

* edges of the clocked outputs
let edge_start = 2.6*period
let clear_start = 5.2*period
let worst_edge = 0
set clocked = ( ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph2t ph2t_b latch )
if wide
  set clocked = ( $clocked gph1 gph1_b gph2 gph2_b )
end
foreach name $clocked
  let tmp_rise = 1e30
  meas tran tmp_rise trig v($name) val=$&low rise=1 td=$&edge_start targ v($name) val=$&high rise=1 td=$&edge_start
  let tmp_fall = 1e30
  meas tran tmp_fall trig v($name) val=$&high fall=1 td=$&edge_start targ v($name) val=$&low fall=1 td=$&edge_start
  if tmp_rise > 1e29 | tmp_fall > 1e29
    echo edge of $name not found
    let failures = failures + 1
  else
    let worst_edge = max(worst_edge, max(tmp_rise, tmp_fall))
    let line_rise_ns = 1e9*tmp_rise
    let line_fall_ns = 1e9*tmp_fall
    echo edges $name rise $&line_rise_ns ns fall $&line_fall_ns ns
  end
end

* edges of the clear outputs at the start of clear
set static = ( clr clr_b )
if wide
  set static = ( $static gdis gdis_b )
end
foreach name $static
  let tmp_edge = 1e30
  meas tran tmp_edge trig v($name) val=$&low cross=1 td=$&clear_start targ v($name) val=$&high cross=1 td=$&clear_start
  let tmp_edge_down = 1e30
  meas tran tmp_edge_down trig v($name) val=$&high cross=1 td=$&clear_start targ v($name) val=$&low cross=1 td=$&clear_start
  if tmp_edge < 1e29
    let worst_edge = max(worst_edge, abs(tmp_edge))
  else
    if tmp_edge_down < 1e29
      let worst_edge = max(worst_edge, abs(tmp_edge_down))
    else
      echo edge of $name not found
      let failures = failures + 1
    end
  end
end
let edge_ns = 1e9*worst_edge
print edge_ns

* excursions beyond the rails
let stop_at = 12.9*period
let worst_over = -1
let worst_under = -1
foreach name ph1 ph1_b ph1d ph1d_b ph2 ph2_b ph2d ph2d_b ph2t ph2t_b clr clr_b gph1 gph1_b gph2 gph2_b gdis gdis_b latch
  meas tran tmp_top max v($name) from=$&edge_start to=$&stop_at
  meas tran tmp_bottom min v($name) from=$&edge_start to=$&stop_at
  let worst_over = max(worst_over, tmp_top - supply)
  let worst_under = max(worst_under, -tmp_bottom)
  let line_over_mv = 1e3*(tmp_top - supply)
  let line_under_mv = -1e3*tmp_bottom
  echo rails $name over $&line_over_mv mv under $&line_under_mv mv
end
let overshoot_mv = 1e3*worst_over
let undershoot_mv = 1e3*worst_under
print overshoot_mv undershoot_mv

* levels while clear is held
let clear_from = 5.6*period
let clear_to = 9.2*period
meas tran ph2t_clear_max_v max v(ph2t) from=$&clear_from to=$&clear_to
meas tran gph_clear_max_v max v(gph2) from=$&clear_from to=$&clear_to
meas tran gph1_clear_max_v max v(gph1) from=$&clear_from to=$&clear_to
meas tran gdis_clear_min_v min v(gdis) from=$&clear_from to=$&clear_to
meas tran clr_clear_min_v min v(clr) from=$&clear_from to=$&clear_to

* ph2t and the resonator phases before and after clear
let after_from = 10*period
let after_to = 12*period
meas tran ph2t_after_clear_max_v max v(ph2t) from=$&after_from to=$&after_to
meas tran gph2_run_max_v max v(gph2) from=$&after_from to=$&after_to
meas tran gdis_run_max_v max v(gdis) from=$&after_from to=$&after_to

if failures > 0
  echo clockgen: $&failures measurement groups failed
end
.endc

.end
