sense_select unit bench

* supplies, the comparator on its own vddl
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vcompare vddlcompare 0 {vddl}

* detector and threshold levels through 50 kohm
.param levelpeakp=1.70 levelpeakn=1.60 levelcm=1.30 levelthrpk=1.50 levelthrcm=1.00
vpeakp sourcepeakp 0 {levelpeakp}
vpeakn sourcepeakn 0 {levelpeakn}
vcm sourcecm 0 {levelcm}
vthrpk sourcethrpk 0 {levelthrpk}
vthrcm sourcethrcm 0 {levelthrcm}
rpeakp sourcepeakp peakpload 50k
rpeakn sourcepeakn peaknload 50k
rcm sourcecm cmload 50k
rthrpk sourcethrpk thrpkload 50k
rthrcm sourcethrcm thrcmload 50k
vloadpeakp peakpload peakp 0
vloadpeakn peaknload peakn 0
vloadcm cmload cm 0
vloadthrpk thrpkload thrpk 0
vloadthrcm thrcmload thrcm 0

* select and swap, nine 1.024 us windows with 50 ps edges through 200 ohm
* (sel, swap) runs (3,1) (0,0) (0,1) (1,1) (1,0) (2,0) (2,1) (3,1) (3,0)
vsel0 sel0source 0 pwl(0 {vddl} 1.024u {vddl} 1.02405u 0 3.072u 0 3.07205u {vddl} 5.12u {vddl} 5.12005u 0
+ 7.168u 0 7.16805u {vddl})
vsel1 sel1source 0 pwl(0 {vddl} 1.024u {vddl} 1.02405u 0 5.12u 0 5.12005u {vddl})
vswap swapsource 0 pwl(0 {vddl} 1.024u {vddl} 1.02405u 0 2.048u 0 2.04805u {vddl} 4.096u {vddl} 4.09605u 0
+ 6.144u 0 6.14405u {vddl} 8.192u {vddl} 8.19205u 0)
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
* cold run with a time step too small
.options method=gear

.save v(vddl) v(inp) v(inn) v(clk) v(decision) i(vvdd) i(vvddl) i(vcompare)
.save v(sourcepeakp) v(sourcepeakn) v(sourcecm) v(sourcethrpk) v(sourcethrcm)
.save i(vloadpeakp) i(vloadpeakn) i(vloadcm) i(vloadthrpk) i(vloadthrcm)

.control
tran 100p 9.216u
let period = 6.4n
let window = 1.024u
let first_sample = 1.9n
let clocks = 160
let half = v(vddl)[0]/2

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
let diff_error = vector(9)
let diff_ideal = vector(9)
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
  let diff_ideal[w] = 0.5*(level[side_p[w - 1]] - level[side_n[w - 1]])
  let diff_error[w] = diff - diff_ideal[w]
  let inp_mv = 1e3*level_p
  let inn_mv = 1e3*level_n
  let error_p_mv = 1e3*(level_p - 0.5*level[side_p[w - 1]])
  let error_n_mv = 1e3*(level_n - 0.5*level[side_n[w - 1]])
  echo inp_mv_$label = $&inp_mv
  echo inn_mv_$label = $&inn_mv
  echo error_p_mv_$label = $&error_p_mv
  echo error_n_mv_$label = $&error_n_mv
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

* charge drawn from each input over the 500 ns after each change
foreach source peakp peakn cm thrpk thrcm
  let charge_max = 0
  let w = 1
  repeat 8
    let t1 = w*window
    let t2 = t1 + 500n
    meas tran charge integ i(vload{$source}) from=$&t1 to=$&t2
    let charge_max = max(charge_max, abs(charge))
    let w = w + 1
  end
  let charge_fc = 1e15*charge_max
  echo charge_fc_{$source} = $&charge_fc
end

* swapped pairs
* half the sum of the two differential errors is the offset that the swap cancels, and half
* their difference is a gain error on the input difference, which vanishes at the trip point
compose direct values 1 4 5 8
compose crossed values 2 3 6 7
let w = 0
foreach select 0 1 2 3
  let offset_uv = 1e6*(diff_error[direct[w]] + diff_error[crossed[w]])/2
  let gain_error_pct = 100*(diff_error[direct[w]] - diff_error[crossed[w]])/(2*diff_ideal[direct[w]])
  echo offset_uv_sel$select = $&offset_uv
  echo gain_error_pct_sel$select = $&gain_error_pct
  let w = w + 1
end

* kickback at the comparator input over the last clock period
let t1 = 9*window - period - 0.5n
let t2 = t1 + period
meas tran ripple_high max v(inp) from=$&t1 to=$&t2
meas tran ripple_low min v(inp) from=$&t1 to=$&t2
let kickback_mv = 1e3*(ripple_high - ripple_low)
print kickback_mv

* settling, from samples 0.1 ns before each comparator clock edge on a 100 ps grid
linearize v(inp) v(inn)
let period = 6.4n
let first_sample = 1.9n
let clocks = 160
let settle_max = 0
let w = 1
foreach label sel0_swap0 sel0_swap1 sel1_swap1 sel1_swap0 sel2_swap0 sel2_swap1 sel3_swap1 sel3_swap0
  let first = 19 + 64*clocks*w
  let last = first + 64*(clocks - 1)
  let final_p = v(inp)[last]
  let final_n = v(inn)[last]
  let last_bad = -1
  let j = 0
  repeat 160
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
