output stage unit bench
.param itot=167u isink=25u npre=1 npost=10 bit=1 running=1
.param tstep=1n tback=7n tdata=13n tidle=18n twake=28n

vvdd vdd 0 {vdd}
vblock vdd block_vdd 0

xdut prep pren mainp mainn postp postn ibpre ibmain ibpost ibsink ibkeep tx_on padp padn block_vdd 0 output_stage
xpadp padp vdd 0 pad
xpadn padn vdd 0 pad

* modulation dac pulling through the tap_bias input diode, bias dac pulling from ibsink, and the
* tap_bias unit groups of the split, with every dac current 10% up from tstep to tback
iin ibkeep 0 pwl(0 {itot} {tstep} {itot} {tstep+0.2n} {1.1*itot} {tback} {1.1*itot} {tback+0.2n} {itot})
isinkdac ibsink 0 pwl(0 {isink} {tstep} {isink} {tstep+0.2n} {1.1*isink} {tback} {1.1*isink} {tback+0.2n} {isink})
xmtap ibkeep ibkeep vdd vdd sg13_hv_pmos w=8u l=1u ng=1 m=32 as=2.72p ad=2.72p ps=16.68u pd=16.68u
vmeterpre vdd sourcepre 0
vmetermain vdd sourcemain 0
vmeterpost vdd sourcepost 0
* a group of zero units is an off device, as in tap_bias, whose gate sits at vdd
xmunitpre ibpre gatepre sourcepre vdd sg13_hv_pmos w=8u l=1u ng=1 m={max(npre,1)} as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmunitmain ibmain ibkeep sourcemain vdd sg13_hv_pmos w=8u l=1u ng=1 m={32-npre-npost} as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmunitpost ibpost gatepost sourcepost vdd sg13_hv_pmos w=8u l=1u ng=1 m={max(npost,1)} as=2.72p ad=2.72p ps=16.68u pd=16.68u
rpreon ibkeep gatepre {npre > 0 ? 1 : 1e12}
rpreoff vdd gatepre {npre > 0 ? 1e12 : 1}
rposton ibkeep gatepost {npost > 0 ? 1 : 1e12}
rpostoff vdd gatepost {npost > 0 ? 1e12 : 1}

* copy of the termination, read at 1 mA for the corner's currents
ireplica 0 replica 1m
xrreplica replica 0 0 rsil w=10u l=64.56u

* predriver outputs: its gain stage collectors (vdd or 0.4 V below through 490 ohm) and its
* followers, so the pair bases sit where the lane puts them at each corner
* data is static at bit until tdata, then five ones and five zeros, pre a bit early and post a bit late;
* the pre and post pairs are wired inverted inside the block
vcollectorpre collectorpre 0 pulse({vdd-0.4*(1-bit)} {vdd-0.4*bit} {tdata-100p} 25p 25p 475p 1n)
vcollectormain collectormain 0 pulse({vdd-0.4*(1-bit)} {vdd-0.4*bit} {tdata} 25p 25p 475p 1n)
vcollectorpost collectorpost 0 pulse({vdd-0.4*(1-bit)} {vdd-0.4*bit} {tdata+100p} 25p 25p 475p 1n)
vcollectorpren collectorpren 0 pulse({vdd-0.4*bit} {vdd-0.4*(1-bit)} {tdata-100p} 25p 25p 475p 1n)
vcollectormainn collectormainn 0 pulse({vdd-0.4*bit} {vdd-0.4*(1-bit)} {tdata} 25p 25p 475p 1n)
vcollectorpostn collectorpostn 0 pulse({vdd-0.4*bit} {vdd-0.4*(1-bit)} {tdata+100p} 25p 25p 475p 1n)
rcollectorpre collectorpre basepre 490
rcollectormain collectormain basemain 490
rcollectorpost collectorpost basepost 490
rcollectorpren collectorpren basepren 490
rcollectormainn collectormainn basemainn 490
rcollectorpostn collectorpostn basepostn 490
xqfollowpre vdd basepre prep 0 npn13G2 Nx=2
xqfollowmain vdd basemain mainp 0 npn13G2 Nx=2
xqfollowpost vdd basepost postp 0 npn13G2 Nx=2
xqfollowpren vdd basepren pren 0 npn13G2 Nx=2
xqfollowmainn vdd basemainn mainn 0 npn13G2 Nx=2
xqfollowpostn vdd basepostn postn 0 npn13G2 Nx=2
xrpullpre prep 0 0 rppd w=1u l=12.6u
xrpullmain mainp 0 0 rppd w=1u l=12.6u
xrpullpost postp 0 0 rppd w=1u l=12.6u
xrpullpren pren 0 0 rppd w=1u l=12.6u
xrpullmainn mainn 0 0 rppd w=1u l=12.6u
xrpullpostn postn 0 0 rppd w=1u l=12.6u

* burst idle from tidle to twake
vtx tx_on 0 pwl(0 {running*vddl} {tidle} {running*vddl} {tidle+50p} 0 {twake} 0 {twake+50p} {vddl})

.control
set noaskquit
define larger(a, b) (a + b + abs(a - b)) / 2
define smaller(a, b) (a + b - abs(a - b)) / 2

* currents for 400 mV per side into the termination beside a 50 ohm line, sink for vdd - 0.5 V
op
let term = v(replica) / 1m
let total = 0.4 * (term + 50) / (50 * term)
let input = total / 100
let sink_input = (0.5 / term - total / 2) / 100
let total_ma = total * 1e3
let sink_ma = sink_input * 1e5
echo "termination_ohm = $&term"
echo "tail_target_ma = $&total_ma"
echo "sink_target_ma = $&sink_ma"
alterparam itot = $&input
alterparam isink = $&sink_input
set input = "$&input"
set sink_input = "$&sink_input"

* operating points: split pre, post, data bit and tx_on of each state
set worst_tail = 0
set worst_sink = 0
set worst_bias = 0
set worst_signal_high = 0
set worst_signal_low = 10
foreach index 1 2 3 4 5
  if $index = 1
    set state = running_one
    set pre = 1
    set post = 10
    set bit = 1
    set tx = 1
  end
  if $index = 2
    set state = running_zero
    set bit = 0
  end
  if $index = 3
    set state = calibration
    set pre = 0
    set post = 0
    set bit = 1
  end
  if $index = 4
    set state = widest
    set pre = 7
    set post = 15
    set bit = 0
  end
  if $index = 5
    set state = idle
    set pre = 1
    set post = 10
    set bit = 1
    set tx = 0
  end
  alterparam npre = $pre
  alterparam npost = $post
  alterparam bit = $bit
  alterparam running = $tx
  reset
  op

  * tails against 100 x their inputs
  let main = @q.xdut.xqstailmain.qnpn13g2[ic]
  let pre = @q.xdut.xqstailpre.qnpn13g2[ic]
  let post = @q.xdut.xqstailpost.qnpn13g2[ic]
  let main_ma = main * 1e3
  let pre_ma = pre * 1e3
  let post_ma = post * 1e3
  echo "{$state}_main_tail_ma = $&main_ma"
  echo "{$state}_pre_tail_ma = $&pre_ma"
  echo "{$state}_post_tail_ma = $&post_ma"
  if $index lt 5
    let error = 100 * (main / (100 * i(vmetermain)) - 1)
    echo "{$state}_main_tail_error_pct = $&error"
    let worst = larger($worst_tail, abs(error))
    set worst_tail = "$&worst"
    if $pre gt 0
      let error = 100 * (pre / (100 * i(vmeterpre)) - 1)
      echo "{$state}_pre_tail_error_pct = $&error"
      let worst = larger($worst_tail, abs(error))
      set worst_tail = "$&worst"
    end
    if $post gt 0
      let error = 100 * (post / (100 * i(vmeterpost)) - 1)
      echo "{$state}_post_tail_error_pct = $&error"
      let worst = larger($worst_tail, abs(error))
      set worst_tail = "$&worst"
    end
  end

  * pad sinks against 100 x their input, keepers against half the tail
  let sinkp = @q.xdut.xqssinkp.qnpn13g2[ic]
  let sinkn = @q.xdut.xqssinkn.qnpn13g2[ic]
  let keeperp = @q.xdut.xqskeeperp.qnpn13g2[ic]
  let keepern = @q.xdut.xqskeepern.qnpn13g2[ic]
  let error = 100 * (larger(sinkp, sinkn) / (100 * $sink_input) - 1)
  let error = larger(error, -100 * (smaller(sinkp, sinkn) / (100 * $sink_input) - 1))
  echo "{$state}_sink_error_pct = $&error"
  let worst = larger($worst_sink, error)
  set worst_sink = "$&worst"
  let keeper_ma = (keeperp + keepern) * 500
  echo "{$state}_keeper_ma = $&keeper_ma"
  if $index = 5
    let error = 100 * ((keeperp + keepern) / (100 * $input) - 1)
    echo "idle_keeper_error_pct = $&error"
  end

  * pad levels and the block's supply
  let common = (v(padp) + v(padn)) / 2
  let below = (v(vdd) - common) * 1e3
  echo "{$state}_pad_cm_below_vdd_mv = $&below"
  if $index = 1
    set common_running = "$&common"
  end
  if $index = 5
    let step = (common - $common_running) * 1e3
    echo "idle_pad_cm_step_mv = $&step"
  end
  let supply = i(vblock) * 1e3
  echo "{$state}_supply_ma = $&supply"

  * collector to emitter voltage, one device of each group
  let vce_xqmainp = v(padn) - v(xdut.main_emitter)
  let vce_xqmainn = v(padp) - v(xdut.main_emitter)
  let vce_xqprep = v(padp) - v(xdut.pre_emitter)
  let vce_xqpren = v(padn) - v(xdut.pre_emitter)
  let vce_xqpostp = v(padp) - v(xdut.post_emitter)
  let vce_xqpostn = v(padn) - v(xdut.post_emitter)
  let ic_xqmainp = @q.xdut.xqmainp.qnpn13g2[ic]
  let ic_xqmainn = @q.xdut.xqmainn.qnpn13g2[ic]
  let ic_xqprep = @q.xdut.xqprep.qnpn13g2[ic]
  let ic_xqpren = @q.xdut.xqpren.qnpn13g2[ic]
  let ic_xqpostp = @q.xdut.xqpostp.qnpn13g2[ic]
  let ic_xqpostn = @q.xdut.xqpostn.qnpn13g2[ic]
  let signal_max = 0
  let signal_min = 10
  foreach device xqmainp xqmainn xqprep xqpren xqpostp xqpostn
    let signal_max = larger(signal_max, vce_{$device})
    let signal_min = smaller(signal_min, vce_{$device} + 10 * (ic_{$device} lt 1e-6))
  end
  echo "{$state}_vce_signal_max_v = $&signal_max"
  echo "{$state}_vce_signal_min_v = $&signal_min"

  let vce_xqscascodep = v(padp) - v(xdut.sink_top_p)
  let vce_xqscascoden = v(padn) - v(xdut.sink_top_n)
  let vce_xqssinkp = v(xdut.sink_top_p) - v(xdut.sink_degen_p)
  let vce_xqssinkn = v(xdut.sink_top_n) - v(xdut.sink_degen_n)
  let vce_xqskeeperp = v(xdut.sink_top_p) - v(xdut.keeper_degen_p)
  let vce_xqskeepern = v(xdut.sink_top_n) - v(xdut.keeper_degen_n)
  let vce_xqstailmain = v(xdut.main_emitter) - v(xdut.main_degen)
  let vce_xqstailpre = v(xdut.pre_emitter) - v(xdut.pre_degen)
  let vce_xqstailpost = v(xdut.post_emitter) - v(xdut.post_degen)
  let vce_xqscascodediode = v(block_vdd) - v(xdut.cascode)
  let vce_xqshelperdiode = v(block_vdd) - v(xdut.helper_diode)
  let bias_max = larger(vce_xqscascodediode, vce_xqshelperdiode)
  foreach device xqscascodep xqscascoden xqssinkp xqssinkn xqskeeperp xqskeepern xqstailmain xqstailpre xqstailpost
    let bias_max = larger(bias_max, vce_{$device})
  end
  foreach reference 1 2 3 4 5
    if $reference = 1
      set name = main
      let input_node = v(ibmain)
      let drive = v(xdut.main_drive)
    end
    if $reference = 2
      set name = pre
      let input_node = v(ibpre)
      let drive = v(xdut.pre_drive)
    end
    if $reference = 3
      set name = post
      let input_node = v(ibpost)
      let drive = v(xdut.post_drive)
    end
    if $reference = 4
      set name = keeper
      let input_node = v(xdut.keeper_in)
      let drive = v(xdut.keeper_drive)
    end
    if $reference = 5
      set name = sink
      let input_node = v(xdut.sink_in)
      let drive = v(xdut.sink_base)
    end
    let stack = v(xdut.{$name}_stack)
    let bias_max = larger(bias_max, input_node - stack)
    let bias_max = larger(bias_max, stack - v(xdut.{$name}_reference_degen))
    let bias_max = larger(bias_max, v(xdut.helper_supply) - drive)
    let bias_max = larger(bias_max, drive - v(xdut.{$name}_load_degen))
  end
  echo "{$state}_vce_bias_max_v = $&bias_max"
  let worst = larger($worst_bias, bias_max)
  set worst_bias = "$&worst"
  let worst = larger($worst_signal_high, signal_max)
  set worst_signal_high = "$&worst"
  let worst = smaller($worst_signal_low, signal_min)
  set worst_signal_low = "$&worst"
end
echo "worst_tail_error_pct = $worst_tail"
echo "worst_sink_error_pct = $worst_sink"
echo "worst_vce_bias_max_v = $worst_bias"
echo "worst_vce_signal_max_v = $worst_signal_high"
echo "worst_vce_signal_min_v = $worst_signal_low"

* transient: dac step up at tstep and back at tback, data from tdata, burst idle from tidle to twake
alterparam npre = 1
alterparam npost = 10
alterparam bit = 1
alterparam running = 1
reset
save padp padn vdd @q.xdut.xqstailmain.qnpn13g2[ic] @q.xdut.xqstailpre.qnpn13g2[ic] @q.xdut.xqstailpost.qnpn13g2[ic]
+ @q.xdut.xqssinkp.qnpn13g2[ic] @q.xdut.xqskeeperp.qnpn13g2[ic] @q.xdut.xqskeepern.qnpn13g2[ic]
tran 10p 50n 0 20p
let tails = @q.xdut.xqstailmain.qnpn13g2[ic] + @q.xdut.xqstailpre.qnpn13g2[ic] + @q.xdut.xqstailpost.qnpn13g2[ic]
let sink = @q.xdut.xqssinkp.qnpn13g2[ic]

* settling of the step, to 1% of the final value
meas tran tails_up avg tails from=6.5n to=7n
meas tran tails_down avg tails from=12.3n to=12.8n
meas tran sink_up avg sink from=6.5n to=7n
meas tran sink_down avg sink from=12.3n to=12.8n
let up = (time gt 1n) and (time lt 7n)
let down = (time gt 7n) and (time lt 12.8n)
let late = (abs(tails - tails_up) gt 0.01 * tails_up) * up
let tail_step_up_settle_ns = (vecmax(time * late) - 1n) * 1e9
let late = (abs(tails - tails_down) gt 0.01 * tails_down) * down
let tail_step_down_settle_ns = (vecmax(time * late) - 7n) * 1e9
let late = (abs(sink - sink_up) gt 0.01 * sink_up) * up
let sink_step_up_settle_ns = (vecmax(time * late) - 1n) * 1e9
let late = (abs(sink - sink_down) gt 0.01 * sink_down) * down
let sink_step_down_settle_ns = (vecmax(time * late) - 7n) * 1e9
let step_pct = 100 * (tails_up / tails_down - 1)
echo "tail_step_pct = $&step_pct"
echo "tail_step_up_settle_ns = $&tail_step_up_settle_ns"
echo "tail_step_down_settle_ns = $&tail_step_down_settle_ns"
echo "sink_step_up_settle_ns = $&sink_step_up_settle_ns"
echo "sink_step_down_settle_ns = $&sink_step_down_settle_ns"

* pad common mode and differential in burst idle against the data before it
let common = (v(padp) + v(padn)) / 2
let difference = v(padp) - v(padn)
meas tran common_running avg common from=15n to=18n
meas tran common_idle avg common from=24n to=28n
meas tran difference_idle_high max difference from=24n to=28n
meas tran difference_idle_low min difference from=24n to=28n
let idle_cm_shift_mv = (common_idle - common_running) * 1e3
let idle_difference_mv = (difference_idle_high - difference_idle_low) * 1e3
echo "idle_cm_shift_mv = $&idle_cm_shift_mv"
echo "idle_difference_pp_mv = $&idle_difference_mv"

* wake: the tails between data edges and the swing of each five-bit run against their final values,
* sampled on a 10 ps grid
linearize tails difference
let count = 73
let levels = vector(count)
let currents = vector(count)
let k = 0
while k lt count
  let levels[k] = difference[floor((13.45n + 0.5n * k) / 10p + 0.5)]
  let currents[k] = tails[floor((13.3n + 0.5n * k) / 10p + 0.5)]
  let k = k + 1
end
let swings = abs(levels[1, count - 1] - levels[0, count - 2])
let final = mean(swings[count - 17, count - 2])
let before = mean(swings[0, 8])
let final_current = mean(currents[count - 16, count - 1])
let swing_running_mv = before * 1e3
let swing_woken_mv = final * 1e3
echo "swing_running_mv = $&swing_running_mv"
echo "swing_woken_mv = $&swing_woken_mv"
let k = 0
let swing_wake_ns = 0
let tail_wake_ns = 0
let overshoot = 0
while k lt count - 1
  let at = 13.95n + 0.5n * k
  if at gt 28n
    if abs(swings[k] - final) gt 0.05 * final
      let swing_wake_ns = (at - 28n) * 1e9
    end
    let overshoot = larger(overshoot, swings[k] / final - 1)
  end
  let at = 13.3n + 0.5n * k
  if at gt 28n
    if abs(currents[k] - final_current) gt 0.05 * final_current
      let tail_wake_ns = (at - 28n) * 1e9
    end
  end
  let k = k + 1
end
let wake_overshoot_pct = 100 * overshoot
echo "tail_wake_ns = $&tail_wake_ns"
echo "swing_wake_ns = $&swing_wake_ns"
echo "wake_swing_overshoot_pct = $&wake_overshoot_pct"
.endc
