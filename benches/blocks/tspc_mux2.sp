tspc_mux2 unit bench
vvddl vddl 0 {vddl}
vmeter vddl vddl_dut 0

* clock, one inverter per cell
vclk clk_source 0 pulse({vddl} 0 0.975n 50p 50p 0.75n 1.6n)
rclk clk_source clk_gate 100
xclkn clk clk_gate 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xclkp clk clk_gate vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xloadn clk_load clk_gate 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xloadp clk_load clk_gate vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsweep1n clk_sweep1 clk_gate 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsweep1p clk_sweep1 clk_gate vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsweep2n clk_sweep2 clk_gate 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsweep2p clk_sweep2 clk_gate vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* data, changing 200 ps after the rising edge
va a_source 0 pwl(
+ 0 0 1.175n 0 1.225n {vddl} 5.975n {vddl} 6.025n 0 10.775n 0
+ 10.825n {vddl} 12.375n {vddl} 12.425n 0 15.575n 0 15.625n {vddl} 17.175n {vddl}
+ 17.225n 0 20.375n 0 20.425n {vddl} 23.575n {vddl} 23.625n 0 25.175n 0
+ 25.225n {vddl} 28.375n {vddl} 28.425n 0 29.975n 0 30.025n {vddl} 31.575n {vddl}
+ 31.625n 0 33.175n 0 33.225n {vddl} 36.375n {vddl} 36.425n 0 37.975n 0
+ 38.025n {vddl} 44.375n {vddl} 44.425n 0 45.975n 0 46.025n {vddl} 49.175n {vddl}
+ 49.225n 0 53.975n 0 54.025n {vddl} 57.175n {vddl} 57.225n 0 58.775n 0
+ 58.825n {vddl} 60.375n {vddl} 60.425n 0 63.575n 0 63.625n {vddl}
+ )
ra a_source a 100
vb b_source 0 pwl(
+ 0 0 1.175n 0 1.225n {vddl} 2.775n {vddl} 2.825n 0 7.575n 0
+ 7.625n {vddl} 13.975n {vddl} 14.025n 0 17.175n 0 17.225n {vddl} 18.775n {vddl}
+ 18.825n 0 23.575n 0 23.625n {vddl} 25.175n {vddl} 25.225n 0 26.775n 0
+ 26.825n {vddl} 29.975n {vddl} 30.025n 0 33.175n 0 33.225n {vddl} 37.975n {vddl}
+ 38.025n 0 39.575n 0 39.625n {vddl} 41.175n {vddl} 41.225n 0 42.775n 0
+ 42.825n {vddl} 44.375n {vddl} 44.425n 0 47.575n 0 47.625n {vddl} 55.575n {vddl}
+ 55.625n 0 57.175n 0 57.225n {vddl} 58.775n {vddl} 58.825n 0
+ )
rb b_source b 100

* cell under test and its load
xdut a b clk y vddl_dut 0 tspc_mux2
xload y 0 clk_load y_load vddl 0 tspc_mux2

* setup and hold cells, a and b stepping in opposite directions
vsa1 sa1_source 0 pulse(0 {vddl} 20n 50p 50p 20n 40n)
rsa1 sa1_source sa1 100
vsb1 sb1_source 0 pulse({vddl} 0 20n 50p 50p 20n 40n)
rsb1 sb1_source sb1 100
xsweep1 sa1 sb1 clk_sweep1 y_sweep1 vddl 0 tspc_mux2
vsa2 sa2_source 0 pulse({vddl} 0 20n 50p 50p 20n 40n)
rsa2 sa2_source sa2 100
vsb2 sb2_source 0 pulse(0 {vddl} 20n 50p 50p 20n 40n)
rsb2 sb2_source sb2 100
xsweep2 sa2 sb2 clk_sweep2 y_sweep2 vddl 0 tspc_mux2

.control
* vectors made before the first run outlive every later run
compose pa values 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1
compose pb values 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0
let period = 1.6n
let vdl = 0
let half = 0
let pair = 0
let lv_peak_v = 0
let across = 0
let k = 0
let j = 0
let odd = 0
let expected = 0
let previous = 0
let seen = 0
let start_count = 0
let end_count = 0
let delay = 0
let deviation = 0
let wstart = 0
let wrong = 0
let worst = 0
let rise_max = 0
let rise_min = 1
let fall_max = 0
let fall_min = 1
let expected_edges = 0
let edge1 = 0
let edge2 = 0
let offset = 0
let step = 0
let td1 = 0
let td2 = 0
let new_a_rise = -1
let new_a_fall = -1
let new_b_rise = -1
let new_b_fall = -1
let old_a_rise = 1
let old_a_fall = 1
let old_b_rise = 1
let old_b_fall = 1

save v(clk) v(y) v(vddl) i(vmeter) v(clk_sweep1) v(clk_sweep2) v(y_sweep1) v(y_sweep2)
save v(a) v(b) v(vddl_dut)
save v(xdut.clkb) v(xdut.clk_latch) v(xdut.a_stack1) v(xdut.a_x) v(xdut.a_y) v(xdut.a_stack2)
save v(xdut.a_qb) v(xdut.a_stack3) v(xdut.a_delay) v(xdut.a_q) v(xdut.b_stack1) v(xdut.b_x)
save v(xdut.b_y) v(xdut.b_stack2) v(xdut.b_qb) v(xdut.b_stack3) v(xdut.b_delay1) v(xdut.b_delay2)
save v(xdut.b_delay3) v(xdut.b_q) v(xdut.latch_stack1) v(xdut.latch_x) v(xdut.latch_stack2) v(xdut.b_held)
save v(xdut.select_a_up) v(xdut.select_a_down) v(xdut.select_b_up) v(xdut.select_b_down)
tran 1p 69n 0 5p

let vdl = v(vddl)[0]
let half = vdl/2

* output bits, one slot per clock phase
while k lt 80
  let j = floor(k/2)
  let odd = k - 2*j
  if odd eq 0
    let expected = pa[j]
    let start_count = j + 2
    let end_count = j + 3
    meas tran tstart when v(clk)=$&half fall=$&start_count > /dev/null
    meas tran tend when v(clk)=$&half rise=$&end_count > /dev/null
  else
    let expected = pb[j]
    let start_count = j + 3
    meas tran tstart when v(clk)=$&half rise=$&start_count > /dev/null
    meas tran tend when v(clk)=$&half fall=$&start_count > /dev/null
  end
  let tmiddle = tstart + period/4
  meas tran ymid find v(y) at=$&tmiddle > /dev/null
  let seen = ymid gt half
  let wstart = tstart
  if expected ne previous
    let expected_edges = expected_edges + 1
    meas tran ty when v(y)=$&half cross=1 td=$&tstart > /dev/null
    let delay = ty - tstart
    let wstart = ty + 0.1n
    if odd eq 0
      if delay gt fall_max
        let fall_max = delay
      end
      if delay lt fall_min
        let fall_min = delay
      end
    else
      if delay gt rise_max
        let rise_max = delay
      end
      if delay lt rise_min
        let rise_min = delay
      end
    end
  end
  meas tran ymax max v(y) from=$&wstart to=$&tend > /dev/null
  meas tran ymin min v(y) from=$&wstart to=$&tend > /dev/null
  let deviation = expected*(vdl - ymin) + (1 - expected)*ymax
  if deviation gt worst
    let worst = deviation
  end
  if seen ne expected
    let wrong = wrong + 1
  else
    if deviation gt vdl/4
      let wrong = wrong + 1
    end
  end
  let previous = expected
  let k = k + 1
end

* crossings of y against the expected count
meas tran tfirst when v(clk)=$&half fall=2 > /dev/null
meas tran tfinal when v(clk)=$&half fall=42 > /dev/null
let ydigital = v(y) gt half
let last = length(ydigital) - 1
let below = last - 1
let steps = abs(ydigital[1,$&last] - ydigital[0,$&below])
let inside = (time[1,$&last] gt tfirst)*(time[1,$&last] lt tfinal)
let crossings = mean(steps*inside)*length(steps)

* clock edges at the cell
let low = 0.1*vdl
let high = 0.9*vdl
meas tran trise trig v(clk) val=$&low rise=5 targ v(clk) val=$&high rise=5 > /dev/null
meas tran tfall trig v(clk) val=$&high fall=5 targ v(clk) val=$&low fall=5 > /dev/null

* supply over whole clock periods
let tlast = tfirst + 40*period
meas tran iavg avg i(vmeter) from=$&tfirst to=$&tlast > /dev/null

let bits_checked = 80
let wrong_bits = wrong
let extra_transitions = crossings - expected_edges
let y_bump_mv = worst*1e3
let clk_to_y_rise_ps = rise_max*1e12
let clk_to_y_rise_min_ps = rise_min*1e12
let clk_to_y_fall_ps = fall_max*1e12
let clk_to_y_fall_min_ps = fall_min*1e12
let clk_rise_ps = trise*1e12
let clk_fall_ps = tfall*1e12
let supply_ua = iavg*1e6
let power_uw = iavg*vdl*1e6
print bits_checked wrong_bits extra_transitions y_bump_mv
print clk_to_y_rise_ps clk_to_y_rise_min_ps clk_to_y_fall_ps clk_to_y_fall_min_ps
print clk_rise_ps clk_fall_ps supply_ua power_uw

* largest voltage between two terminals of any device in the cell
let clkb = v(xdut.clkb)
let clk_latch = v(xdut.clk_latch)
let a_stack1 = v(xdut.a_stack1)
let a_x = v(xdut.a_x)
let a_y = v(xdut.a_y)
let a_stack2 = v(xdut.a_stack2)
let a_qb = v(xdut.a_qb)
let a_stack3 = v(xdut.a_stack3)
let a_delay = v(xdut.a_delay)
let a_q = v(xdut.a_q)
let b_stack1 = v(xdut.b_stack1)
let b_x = v(xdut.b_x)
let b_y = v(xdut.b_y)
let b_stack2 = v(xdut.b_stack2)
let b_qb = v(xdut.b_qb)
let b_stack3 = v(xdut.b_stack3)
let b_delay1 = v(xdut.b_delay1)
let b_delay2 = v(xdut.b_delay2)
let b_delay3 = v(xdut.b_delay3)
let b_q = v(xdut.b_q)
let latch_stack1 = v(xdut.latch_stack1)
let latch_x = v(xdut.latch_x)
let latch_stack2 = v(xdut.latch_stack2)
let b_held = v(xdut.b_held)
let select_a_up = v(xdut.select_a_up)
let select_a_down = v(xdut.select_a_down)
let select_b_up = v(xdut.select_b_up)
let select_b_down = v(xdut.select_b_down)
let gnd = 0*v(clk)
set first = ( clk clkb clk clkb clk clk_latch clk_latch clk_latch )
set first = ( $first a a_stack1 a a_x a_stack1 a_x a_stack1 a )
set first = ( $first a_x a a_y a_y a_x a_stack2 a_y a_stack2 )
set first = ( $first a_stack2 a_stack2 a_qb a_qb a_qb a_qb a_qb a_stack3 )
set first = ( $first a_stack3 a_stack3 a_delay a_delay a_delay a_delay a_q a_q )
set first = ( $first b b_stack1 b b_x b_stack1 b_x b_stack1 b )
set first = ( $first b_x b b_y b_y b_x b_stack2 b_y b_stack2 )
set first = ( $first b_stack2 b_stack2 b_qb b_qb b_qb b_qb b_qb b_stack3 )
set first = ( $first b_stack3 b_stack3 b_delay1 b_delay1 b_delay1 b_delay1 b_delay2 b_delay2 )
set first = ( $first b_delay2 b_delay3 b_delay3 b_delay3 b_q b_q b_q latch_stack1 )
set first = ( $first clk_latch latch_stack1 latch_x clk_latch b_q gnd latch_stack2 latch_stack2 )
set first = ( $first b_held b_held b_held clk_latch b_held b_held a_q select_a_up )
set first = ( $first clk select_a_up vddl_dut clk clkb select_a_down gnd clkb )
set first = ( $first gnd a_q b_held select_b_up select_b_up clkb select_b_down clk )
set first = ( $first gnd b_held )
set second = ( clkb gnd gnd vddl_dut vddl_dut clkb gnd vddl_dut )
set second = ( $second a_stack1 vddl_dut vddl_dut clk a_x vddl_dut clk a_x )
set second = ( $second gnd gnd clk vddl_dut a_y a_y gnd a_x )
set second = ( $second gnd clk a_y vddl_dut clk a_stack3 gnd clk )
set second = ( $second gnd a_y a_qb gnd vddl_dut a_q gnd vddl_dut )
set second = ( $second b_stack1 vddl_dut vddl_dut clk b_x vddl_dut clk b_x )
set second = ( $second gnd gnd clk vddl_dut b_y b_y gnd b_x )
set second = ( $second gnd clk b_y vddl_dut clk b_stack3 gnd clk )
set second = ( $second gnd b_y b_qb gnd vddl_dut b_delay2 gnd vddl_dut )
set second = ( $second b_delay3 gnd vddl_dut b_q gnd vddl_dut latch_stack1 vddl_dut )
set second = ( $second latch_x latch_x vddl_dut latch_stack1 latch_x latch_x latch_x vddl_dut )
set second = ( $second clk_latch latch_stack2 vddl_dut latch_stack2 latch_x gnd select_a_up vddl_dut )
set second = ( $second y y y select_a_up y y y select_a_down )
set second = ( $second select_a_down select_a_down select_b_up vddl_dut y select_b_up y select_b_down )
set second = ( $second select_b_down select_b_down )
let pair = 1
let lv_peak_v = 0
while pair le 114
  set one = $first[$&pair]
  set two = $second[$&pair]
  let across = vecmax(abs($one - $two))
  if across gt lv_peak_v
    let lv_peak_v = across
    set peak_one = $one
    set peak_two = $two
  end
  let pair = pair + 1
end
print lv_peak_v
echo "lv_peak_v between $peak_one and $peak_two"

* setup and hold, data edge stepped across the second rising edge
meas tran tedge1 when v(clk_sweep1)=$&half rise=2 > /dev/null
meas tran tedge2 when v(clk_sweep2)=$&half rise=2 > /dev/null
let edge1 = tedge1
let edge2 = tedge2
while step lt 41
  let offset = -125p + step*5p
  let td1 = edge1 + offset - 25p
  let td2 = edge2 + offset - 25p
  alter @vsa1[pulse] = [ 0 $&vdl $&td1 50p 50p 20n 40n ]
  alter @vsb1[pulse] = [ $&vdl 0 $&td1 50p 50p 20n 40n ]
  alter @vsa2[pulse] = [ $&vdl 0 $&td2 50p 50p 20n 40n ]
  alter @vsb2[pulse] = [ 0 $&vdl $&td2 50p 50p 20n 40n ]
  tran 1p 4.76n 0 5p
  let ta1 = edge1 + 0.75*period
  let tb1 = edge1 + 1.25*period
  let ta2 = edge2 + 0.75*period
  let tb2 = edge2 + 1.25*period
  meas tran ya1 find v(y_sweep1) at=$&ta1 > /dev/null
  meas tran yb1 find v(y_sweep1) at=$&tb1 > /dev/null
  meas tran ya2 find v(y_sweep2) at=$&ta2 > /dev/null
  meas tran yb2 find v(y_sweep2) at=$&tb2 > /dev/null
  if ya1 gt half
    let new_a_rise = offset
  else
    if old_a_rise gt 0.5
      let old_a_rise = offset
    end
  end
  if yb1 lt half
    let new_b_fall = offset
  else
    if old_b_fall gt 0.5
      let old_b_fall = offset
    end
  end
  if ya2 lt half
    let new_a_fall = offset
  else
    if old_a_fall gt 0.5
      let old_a_fall = offset
    end
  end
  if yb2 gt half
    let new_b_rise = offset
  else
    if old_b_rise gt 0.5
      let old_b_rise = offset
    end
  end
  let step = step + 1
end

* setup is the latest change still taken, hold the earliest change ignored
let newest = new_a_rise
if new_a_fall lt newest
  let newest = new_a_fall
end
if new_b_rise lt newest
  let newest = new_b_rise
end
if new_b_fall lt newest
  let newest = new_b_fall
end
let oldest = old_a_rise
if old_a_fall gt oldest
  let oldest = old_a_fall
end
if old_b_rise gt oldest
  let oldest = old_b_rise
end
if old_b_fall gt oldest
  let oldest = old_b_fall
end
let sweep_edges_found = (new_a_rise gt -0.5) + (new_a_fall gt -0.5) + (new_b_rise gt -0.5) + (new_b_fall gt -0.5)
let sweep_edges_found = sweep_edges_found + (old_a_rise lt 0.5) + (old_a_fall lt 0.5) + (old_b_rise lt 0.5) + (old_b_fall lt 0.5)
let setup_ps = -newest*1e12
let hold_ps = oldest*1e12
print sweep_edges_found setup_ps hold_ps
.endc
