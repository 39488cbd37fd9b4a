sense_select unit bench

* supplies, the comparator on its own vddl
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vcompare vddlcompare 0 {vddl}

* detector level, one vbe below vdd at the 8 uA of a peak detector follower
xqreplica vdd vdd replica 0 npn13G2 Nx=1
ireplica replica 0 8u
ereplica top 0 replica 0 1

* detector and threshold levels below that, through 5 kohm, about a detector's output resistance
* peakp, peakn, cm, thrpk and thrcm sit 0.2, 0.4, 0.45, 0.3 and 0.55 V down. Windows 9 to 13 step
* each of them in turn by 0.2 V with a 25 ps edge, 98.8 ns into the window, to 2 mV beyond the level
* it is compared with
vpeakp sourcepeakp top pwl(0 -0.2 2304n -0.2 2304.05n -0.498 2402.8n -0.498 2402.825n -0.298
+ 2560n -0.298 2560.05n -0.2)
vpeakn sourcepeakn top pwl(0 -0.4 2560n -0.4 2560.05n -0.498 2658.8n -0.498 2658.825n -0.298
+ 2816n -0.298 2816.05n -0.4)
vcm sourcecm top pwl(0 -0.45 2816n -0.45 2816.05n -0.748 2914.8n -0.748 2914.825n -0.548
+ 3072n -0.548 3072.05n -0.45)
vthrpk sourcethrpk top pwl(0 -0.3 3072n -0.3 3072.05n -0.398 3170.8n -0.398 3170.825n -0.198
+ 3328n -0.198 3328.05n -0.3)
vthrcm sourcethrcm top pwl(0 -0.55 3328n -0.55 3328.05n -0.648 3426.8n -0.648 3426.825n -0.448)
rpeakp sourcepeakp peakpload 5k
rpeakn sourcepeakn peaknload 5k
rcm sourcecm cmload 5k
rthrpk sourcethrpk thrpkload 5k
rthrcm sourcethrcm thrcmload 5k
vloadpeakp peakpload peakp 0
vloadpeakn peaknload peakn 0
vloadcm cmload cm 0
vloadthrpk thrpkload thrpk 0
vloadthrcm thrcmload thrcm 0

* select and swap, fourteen 256 ns windows with 50 ps edges through 200 ohm
* (sel, swap) runs (3,1) (0,0) (0,1) (1,1) (1,0) (2,0) (2,1) (3,1) (3,0), then (0,0) (1,0) (2,0) (0,0) (2,0)
* for the steps
vsel0 sel0source 0 pwl(0 {vddl} 256n {vddl} 256.05n 0 768n 0 768.05n {vddl} 1280n {vddl} 1280.05n 0
+ 1792n 0 1792.05n {vddl} 2304n {vddl} 2304.05n 0 2560n 0 2560.05n {vddl} 2816n {vddl} 2816.05n 0)
vsel1 sel1source 0 pwl(0 {vddl} 256n {vddl} 256.05n 0 1280n 0 1280.05n {vddl} 2304n {vddl}
+ 2304.05n 0 2816n 0 2816.05n {vddl} 3072n {vddl} 3072.05n 0 3328n 0 3328.05n {vddl})
vswap swapsource 0 pwl(0 {vddl} 256n {vddl} 256.05n 0 512n 0 512.05n {vddl} 1024n {vddl} 1024.05n 0
+ 1536n 0 1536.05n {vddl} 2048n {vddl} 2048.05n 0)
rsel0 sel0source sel0 200
rsel1 sel1source sel1 200
rswap swapsource swap 200
csel0 sel0 0 5f $ estimate, control route
csel1 sel1 0 5f $ estimate, control route
cswap swap 0 5f $ estimate, control route

xdut peakp peakn cm thrpk thrcm sel0 sel1 swap inp inn vdd vddl 0 sense_select

* comparator load at its 156.25 MHz word clock
vclk clksource 0 pulse(0 {vddl} 2n 50p 50p 3.15n 6.4n)
rclk clksource clk 100
xcompare inp inn clk decision vddlcompare 0 comparator
cdecision decision 0 5f $ estimate, flip-flop input and route

* gear integration, since trapezoidal ringing on the clock and decision nodes stopped the
* cold run with a time step too small. A tight tolerance, since the steps are read to 0.1 mV
.options method=gear reltol=1e-4

.save v(vddl) v(top) v(inp) v(inn) v(clk) v(decision) i(vvdd) i(vvddl) i(vcompare)
.save v(sourcepeakp) v(sourcepeakn) v(sourcecm) v(sourcethrpk) v(sourcethrcm)
.save i(vloadpeakp) i(vloadpeakn) i(vloadcm) i(vloadthrpk) i(vloadthrcm)
.save v(vdd) v(xdut.emitp) v(xdut.emitn) v(xdut.followp) v(xdut.follown)

.control
tran 100p 3584n
let period = 6.4n
let window = 256n
let first_sample = 1.9n
let clocks = 40
let half = v(vddl)[0]/2
let d = v(inp) - v(inn)

* source levels
let level = vector(5)
meas tran level_peakp find v(sourcepeakp) at=1n
meas tran level_peakn find v(sourcepeakn) at=1n
meas tran level_cm find v(sourcecm) at=1n
meas tran level_thrpk find v(sourcethrpk) at=1n
meas tran level_thrcm find v(sourcethrcm) at=1n
let level[0] = level_peakp
let level[1] = level_peakn
let level[2] = level_cm
let level[3] = level_thrpk
let level[4] = level_thrcm

* the input each side should carry in windows 1 to 8, as an index into level
compose side_p values 0 3 3 1 2 4 4 2
compose side_n values 3 0 1 3 4 2 2 4

* settled levels, dc load and supply current at the end of each window
* levels are averages over ten clock periods, since the comparator's kickback
* leaves a common-mode residual at the sampling instant
let diff_settled = vector(9)
let diff_input = vector(9)
let load_max = 0
let supply_max = 0
let residual_cm = 0
let kick_gain = 0
let wrong_decisions = 0
let w = 1
foreach label sel0_swap0 sel0_swap1 sel1_swap1 sel1_swap0 sel2_swap0 sel2_swap1 sel3_swap1 sel3_swap0
  let t2 = w*window + first_sample + (clocks - 1)*period
  let t1 = t2 - 10*period
  meas tran level_p avg v(inp) from=$&t1 to=$&t2
  meas tran level_n avg v(inn) from=$&t1 to=$&t2
  meas tran sample_p find v(inp) at=$&t2
  meas tran sample_n find v(inn) at=$&t2
  let diff = level_p - level_n
  let diff_settled[w] = diff
  let diff_input[w] = level[side_p[w - 1]] - level[side_n[w - 1]]
  let inp_mv = 1e3*level_p
  let inn_mv = 1e3*level_n
  echo inp_mv_$label = $&inp_mv
  echo inn_mv_$label = $&inn_mv
  let residual_cm = max(residual_cm, abs(sample_p + sample_n - level_p - level_n)/2)
  let kick_gain = max(kick_gain, abs(sample_p - sample_n - diff)/abs(diff))
  let t3 = t2 + 1.1n
  meas tran decided find v(decision) at=$&t3
  if (decided - half)*diff < 0
    let wrong_decisions = wrong_decisions + 1
  end

  let t1 = t2 - 20*period
  foreach source peakp peakn cm thrpk thrcm
    meas tran load avg i(vload{$source}) from=$&t1 to=$&t2
    let load_ua = 1e6*load
    let load_max = max(load_max, abs(load_ua))
    echo load_ua_{$source}_$label = $&load_ua
  end
  meas tran supply avg i(vvdd) from=$&t1 to=$&t2
  meas tran supply_low avg i(vvddl) from=$&t1 to=$&t2
  let supply_max = max(supply_max, -1e6*(supply + supply_low))
  let w = w + 1
end
let load_max_ua = load_max
let supply_ua = supply_max
let kick_residual_cm_mv = 1e3*residual_cm
let kick_gain_pct = 100*kick_gain
print load_max_ua supply_ua kick_residual_cm_mv kick_gain_pct wrong_decisions

* charge drawn from each input over the 200 ns after each select or swap change
foreach source peakp peakn cm thrpk thrcm
  let charge_max = 0
  let w = 1
  repeat 8
    let t1 = w*window
    let t2 = t1 + 200n
    meas tran charge integ i(vload{$source}) from=$&t1 to=$&t2
    let charge_max = max(charge_max, abs(charge))
    let w = w + 1
  end
  let charge_fc = 1e15*charge_max
  echo charge_fc_{$source} = $&charge_fc
end

* swapped pairs
* half the difference of the two settled differences over the input difference is the gain, and
* half their sum is the offset that the swap cancels
compose direct values 1 4 5 8
compose crossed values 2 3 6 7
let w = 0
foreach select 0 1 2 3
  let gain = (diff_settled[direct[w]] - diff_settled[crossed[w]])/(2*diff_input[direct[w]])
  let offset_uv = 1e6*(diff_settled[direct[w]] + diff_settled[crossed[w]])/2
  echo gain_sel$select = $&gain
  echo offset_uv_sel$select = $&offset_uv
  let w = w + 1
end

* comparator common mode with the detector at its threshold, at the end of windows 9 and 11
let w = 9
foreach label peak cm
  let t2 = w*window + first_sample + (clocks - 1)*period
  let t1 = t2 - 10*period
  meas tran trip_p avg v(inp) from=$&t1 to=$&t2
  meas tran trip_n avg v(inn) from=$&t1 to=$&t2
  let trip_level_mv = 1e3*(trip_p + trip_n)/2
  echo trip_level_mv_$label = $&trip_level_mv
  let w = w + 2
end

* steps, inp - inn at 5, 10 and 20 ns after each step against its value 20 clock periods later
* at the same clock phase. The step comes 0.8 ns after a clock edge, so no reading falls within
* 1.2 ns after an edge, where the kickback has not yet settled
let step_error_max = 0
let step_wrong = 0
let step_decisions = 0
let w = 9
foreach source peakp peakn cm thrpk thrcm
  let ts = w*window + 98.8n
  let t1 = ts + 20n + 20*period
  meas tran settled find d at=$&t1
  let settled_mv = 1e3*settled
  echo step_settled_mv_$source = $&settled_mv
  foreach delay 5 10 20
    let t1 = ts + $delay*1n
    let t2 = t1 + 20*period
    meas tran early find d at=$&t1
    meas tran late find d at=$&t2
    let error_uv = 1e6*(early - late)
    echo step_error_uv_{$delay}ns_$source = $&error_uv
    if $delay >= 10
      let step_error_max = max(step_error_max, abs(error_uv))
    end
  end

  * decisions from 20 ns into the window to the step, and from 10 ns after it to the window's end
  meas tran before find d at=$&ts
  let k = ceil((w*window + 20n - 2n)/period)
  repeat 36
    let te = 2n + k*period + 25p
    let t3 = te + 1n
    if t3 < (w + 1)*window
      if te < ts or te > ts + 10n
        meas tran decided find v(decision) at=$&t3
        let expect = settled
        if te < ts
          let expect = before
        end
        if (decided - half)*expect < 0
          let step_wrong = step_wrong + 1
        end
        let step_decisions = step_decisions + 1
      end
    end
    let k = k + 1
  end
  let w = w + 1
end
let step_error_max_uv = step_error_max
print step_error_max_uv step_wrong step_decisions

* kickback after the rising and falling clock edges of the last period of windows 8 and 9, the
* time for inp - inn and for inp to come back within 0.1 mV of their level before the edge, read
* every 20 ps over 2 ns
let kick_settle_max = 0
let kick_settle_inp_max = 0
foreach w 8 9
  let k = floor((($w + 1)*window - 2n)/period) - 1
  let edge_index = 0
  foreach edge rise fall
    let te = 2n + k*period + 25p + edge_index*3.2n
    let t0 = te - 0.1n
    let node_index = 0
    foreach node d inp
      let signal = d
      if node_index > 0
        let signal = v(inp)
      end
      meas tran reference find signal at=$&t0
      let last_bad = -1
      let j = 0
      repeat 100
        let t1 = te + j*20p
        meas tran sample find signal at=$&t1
        if abs(sample - reference) > 0.1m
          let last_bad = j
        end
        let j = j + 1
      end
      let settle_ps = 20*(last_bad + 1)
      echo kick_settle_ps_{$node}_{$edge}_window$w = $&settle_ps
      if node_index > 0
        let kick_settle_inp_max = max(kick_settle_inp_max, settle_ps)
      else
        let kick_settle_max = max(kick_settle_max, settle_ps)
      end
      let node_index = node_index + 1
    end
    let edge_index = edge_index + 1
  end
end
let kick_settle_ps = kick_settle_max
let kick_settle_inp_ps = kick_settle_inp_max
print kick_settle_ps kick_settle_inp_ps

* kickback at the comparator input over the last clock period of window 8
let t1 = 9*window - period - 0.5n
let t2 = t1 + period
meas tran ripple_high max v(inp) from=$&t1 to=$&t2
meas tran ripple_low min v(inp) from=$&t1 to=$&t2
let kickback_mv = 1e3*(ripple_high - ripple_low)
print kickback_mv

* device limits after the first window
let t1 = window
let vce_p = v(vdd) - v(xdut.emitp)
let vce_n = v(vdd) - v(xdut.emitn)
let headroom_p = v(vdd) - v(xdut.followp)
let headroom_n = v(vdd) - v(xdut.follown)
meas tran vce_high_p max vce_p from=$&t1
meas tran vce_high_n max vce_n from=$&t1
meas tran vce_low_p min vce_p from=$&t1
meas tran vce_low_n min vce_n from=$&t1
meas tran headroom_low_p min headroom_p from=$&t1
meas tran headroom_low_n min headroom_n from=$&t1
let vce_max_v = max(vce_high_p, vce_high_n)
let vce_min_v = min(vce_low_p, vce_low_n)
let source_headroom_min_v = min(headroom_low_p, headroom_low_n)
print vce_max_v vce_min_v source_headroom_min_v

* settling after each select or swap change, from samples 0.1 ns before each comparator clock edge
* on a 100 ps grid
linearize v(inp) v(inn)
let period = 6.4n
let first_sample = 1.9n
let clocks = 40
let settle_max = 0
let w = 1
foreach label sel0_swap0 sel0_swap1 sel1_swap1 sel1_swap0 sel2_swap0 sel2_swap1 sel3_swap1 sel3_swap0
  let first = 19 + 64*clocks*w
  let last = first + 64*(clocks - 1)
  let final_p = v(inp)[last]
  let final_n = v(inn)[last]
  let last_bad = -1
  let j = 0
  repeat 40
    let k = first + 64*j
    let off = max(abs(v(inp)[k] - final_p), abs(v(inn)[k] - final_n))
    if off > 0.1m
      let last_bad = j
    end
    let j = j + 1
  end
  let settle_ns = 1e9*(first_sample + (last_bad + 1)*period)
  let settle_max = max(settle_max, settle_ns)
  echo settle_ns_$label = $&settle_ns
  let w = w + 1
end
let settle_max_ns = settle_max
print settle_max_ns
.endc
