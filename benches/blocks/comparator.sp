comparator unit bench

* supplies, the comparator under test on its own
vvddl vddl 0 {vddl}
vdelay vddldelay 0 {vddl}
vramp vddlramp 0 {vddl}
vload vddlload 0 {vddl}

* word clock, 156.25 MHz with 50 ps edges, 100 ohm to each comparator
vclk clksrc 0 pulse(0 {vddl} 2n 50p 50p 3.15n 6.4n)
rclk clksrc clk 100
vclksense clk clkmain 0
rclkdelay clksrc clkdelay 100
rclkramp clksrc clkramp 100

* inputs from dividers, 50 kohm and 1 pF on each side
* windows of 307.2 ns at +100, -100, +5, -5, +0.2 and -0.2 mV, at 0.5 V and then 0.85 V common mode
vcm cm 0 pwl(0 0.5 1843.2n 0.5 1844.2n 0.85)
vdiff diff 0 pwl(0 100m 307.2n 100m 308.2n -100m 614.4n -100m 615.4n 5m 921.6n 5m 922.6n -5m
+ 1228.8n -5m 1229.8n 0.2m 1536n 0.2m 1537n -0.2m 1843.2n -0.2m 1844.2n 100m 2150.4n 100m 2151.4n -100m
+ 2457.6n -100m 2458.6n 5m 2764.8n 5m 2765.8n -5m 3072n -5m 3073n 0.2m 3379.2n 0.2m 3380.2n -0.2m)
esrcp srcp cm diff 0 0.5
esrcn srcn cm diff 0 -0.5
rsrcp srcp inp 50k
rsrcn srcn inn 50k
cinp inp 0 1p
cinn inn 0 1p
vground ground 0 0 $ cell ground, read back as a node
xcompare inp inn clkmain out vddl ground comparator

* delay, +/-0.2 mV from a low impedance, the sign changing in each low phase
vsmall small 0 pulse(-0.1m 0.1m 0.4n 25p 25p 6.375n 12.8n)
esmallp smallp cm small 0 1
esmalln smalln cm small 0 -1
rsmallp smallp insmallp 1k
rsmalln smalln insmalln 1k
xsmall insmallp insmalln clkdelay outsmall vddldelay 0 comparator

* trip point, input difference ramped from -0.3 to +0.3 mV and back at each common mode
vramping ramping 0 pwl(0 -0.3m 921.6n 0.3m 1843.2n -0.3m 2764.8n 0.3m 3686.4n -0.3m)
erampp rampp cm ramping 0 0.5
erampn rampn cm ramping 0 -0.5
rrampp rampp inrampp 1k
rrampn rampn inrampn 1k
xramp inrampp inrampn clkramp outramp vddlramp 0 comparator

* flip-flop data input with its wire on each output
.subckt flop_input d vddl
xn sample d 0 0 sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xp sample d vddl vddl sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
cwire d 0 5f $ estimate, route to the calibration logic
.ends flop_input
xloadmain out vddlload flop_input
xloadsmall outsmall vddlload flop_input
xloadramp outramp vddlload flop_input

* tight tolerance, since at the default a node may settle with an error near the 0.2 mV under test
.options reltol=1e-4

.save v(vddl) v(clk) v(clkmain) v(diff) v(ramping) v(inp) v(inn) v(out) v(outsmall) v(outramp) i(vvddl) i(vclksense)
.save v(xcompare.clkb) v(xcompare.tail) v(xcompare.fallp) v(xcompare.falln) v(xcompare.headp) v(xcompare.headn)
.save v(xcompare.decidep) v(xcompare.deciden) v(xcompare.setb) v(xcompare.clearb) v(xcompare.set)
.save v(xcompare.clear) v(xcompare.outb) v(xcompare.setpull) v(xcompare.clearpull) v(ground)

.control
tran 20p 3686.4n 0 100p
let top = v(vddl)[0]
let half = top/2
let period = 6.4n
let cycles = 48
let first_edge = 2.025n
let last = 3686.4n

* decisions just before the clock falls, after each of the last 8 edges of every window
* the logic holds its clock high for a whole word clock and reads the held output, so decisions
* are read at the end of this bench's shorter high phase, and those unmade 1 ns after the edge
* are counted as late
let wrong_decisions = 0
let late_decisions = 0
let out_faults = 0
let w = 0
repeat 12
  let expect = 1 - 2*(w - 2*floor(w/2))
  let c = cycles - 8
  repeat 8
    let ts = first_edge + (cycles*w + c)*period + 3n
    meas tran vout find v(out) at=$&ts
    meas tran vp find v(xcompare.decidep) at=$&ts
    meas tran vn find v(xcompare.deciden) at=$&ts
    let bad = (expect*(vout - half) lt 0.4*top) + (expect*(vp - vn) lt 0.8*top)
    let wrong_decisions = wrong_decisions + (bad gt 0)
    let ts = first_edge + (cycles*w + c)*period + 1n
    meas tran vout find v(out) at=$&ts
    meas tran vp find v(xcompare.decidep) at=$&ts
    meas tran vn find v(xcompare.deciden) at=$&ts
    let late = (expect*(vout - half) lt 0.4*top) + (expect*(vp - vn) lt 0.8*top)
    let late_decisions = late_decisions + (late gt 0)*(bad eq 0)
    let c = c + 1
  end
  let t1 = first_edge + (cycles*w + cycles - 8)*period + 3n
  let t2 = first_edge + (cycles*w + cycles)*period
  meas tran outmax max v(out) from=$&t1 to=$&t2
  meas tran outmin min v(out) from=$&t1 to=$&t2
  let fault = (expect gt 0)*(outmin lt 0.9*top) + (expect lt 0)*(outmax gt 0.1*top)
  let out_faults = out_faults + fault
  let w = w + 1
end
print wrong_decisions late_decisions out_faults

* clock to out at +/-0.2 mV over the last 8 edges at each common mode
let delay = 0
foreach win 5 11
  let c = cycles - 8
  repeat 8
    let tlook = first_edge + (cycles*$win + c)*period - 0.1n
    meas tran tclock when v(clk)=$&half rise=1 td=$&tlook
    meas tran tout when v(outsmall)=$&half cross=1 td=$&tclock
    let delay = max(delay, tout - tclock)
    let c = c + 1
  end
  if $win eq 5
    let delay_low_cm = delay
    let delay = 0
  end
end
let delay_low_cm_ps = 1e12*delay_low_cm
let delay_high_cm_ps = 1e12*delay
print delay_low_cm_ps delay_high_cm_ps

* trip points on the ramp, from the edge before each change of the output
let trip = vector(4)
let k = 0
foreach start 0 921.6n 1843.2n 2764.8n
  let tlook = $start + 10n
  if k - 2*floor(k/2) eq 0
    meas tran tflip when v(outramp)=$&half rise=1 td=$&tlook
  else
    meas tran tflip when v(outramp)=$&half fall=1 td=$&tlook
  end
  let tedge = first_edge + period*floor((tflip - first_edge)/period)
  meas tran level find v(ramping) at=$&tedge
  let trip[k] = level
  let k = k + 1
end
let offset_low_cm_uv = 1e6*(trip[0] + trip[1])/2
let offset_high_cm_uv = 1e6*(trip[2] + trip[3])/2
let hysteresis_low_cm_uv = 1e6*(trip[0] - trip[1])
let hysteresis_high_cm_uv = 1e6*(trip[2] - trip[3])
print offset_low_cm_uv offset_high_cm_uv hysteresis_low_cm_uv hysteresis_high_cm_uv

* input disturbance over the last cycle of each window
let input_diff = v(inp) - v(inn)
let kickback = 0
let kickback_diff = 0
let input_error = 0
let w = 0
repeat 12
  let ta = first_edge + (cycles*w + cycles - 1)*period - 0.1n
  let tb = ta + period
  meas tran high_p max v(inp) from=$&ta to=$&tb
  meas tran low_p min v(inp) from=$&ta to=$&tb
  meas tran high_n max v(inn) from=$&ta to=$&tb
  meas tran low_n min v(inn) from=$&ta to=$&tb
  meas tran high_d max input_diff from=$&ta to=$&tb
  meas tran low_d min input_diff from=$&ta to=$&tb
  let kickback = max(kickback, max(high_p - low_p, high_n - low_n))
  let kickback_diff = max(kickback_diff, high_d - low_d)
  if w - 6*floor(w/6) gt 3
    meas tran settled find input_diff at=$&ta
    meas tran wanted find v(diff) at=$&ta
    let input_error = max(input_error, abs(settled - wanted))
  end
  let w = w + 1
end
let kickback_mvpp = 1e3*kickback
let kickback_diff_uvpp = 1e6*kickback_diff
let input_error_uv = 1e6*input_error
print kickback_mvpp kickback_diff_uvpp input_error_uv

* supply current and clock charge after the first window
let begin = cycles*period
meas tran supply avg i(vvddl) from=$&begin to=$&last
let tclock = first_edge + cycles*period - 0.2n
let tclock_end = tclock + 3n
meas tran clock_charge integ i(vclksense) from=$&tclock to=$&tclock_end
let current_ua = -1e6*supply
let power_uw = current_ua*top
let clock_current_ua = 1e6*clock_charge/period
print current_ua power_uw clock_current_ua

* largest voltage across two terminals of one device in the cell
set first = ( xcompare.clear xcompare.clear xcompare.clear xcompare.clear xcompare.clear xcompare.clearb )
set first = ( $first xcompare.clearb xcompare.clearb xcompare.clearpull xcompare.clearpull xcompare.clearpull clkmain )
set first = ( $first clkmain clkmain clkmain clkmain clkmain xcompare.clkb )
set first = ( $first xcompare.clkb xcompare.clkb xcompare.clkb xcompare.clkb xcompare.clkb xcompare.deciden )
set first = ( $first xcompare.deciden xcompare.deciden xcompare.deciden xcompare.deciden xcompare.decidep xcompare.decidep )
set first = ( $first xcompare.decidep xcompare.decidep xcompare.decidep xcompare.falln xcompare.falln xcompare.falln )
set first = ( $first xcompare.falln xcompare.falln xcompare.fallp xcompare.fallp xcompare.fallp xcompare.fallp )
set first = ( $first xcompare.fallp ground ground ground ground ground )
set first = ( $first ground ground ground ground ground xcompare.headn )
set first = ( $first xcompare.headn xcompare.headp inn inp out out )
set first = ( $first out xcompare.outb xcompare.outb xcompare.set xcompare.set xcompare.set )
set first = ( $first xcompare.setb xcompare.setpull )
set second = ( xcompare.clearb xcompare.clearpull ground out vddl xcompare.deciden )
set second = ( $second ground vddl ground xcompare.outb vddl xcompare.clkb )
set second = ( $second xcompare.falln xcompare.fallp ground xcompare.tail vddl xcompare.deciden )
set second = ( $second xcompare.decidep ground xcompare.headn xcompare.headp vddl xcompare.decidep )
set second = ( $second ground xcompare.headn xcompare.headp vddl ground xcompare.headn )
set second = ( $second xcompare.headp xcompare.setb vddl ground xcompare.headn inn )
set second = ( $second xcompare.tail vddl ground xcompare.headp inp xcompare.tail )
set second = ( $second vddl xcompare.headn xcompare.headp inn inp out )
set second = ( $second xcompare.outb xcompare.set xcompare.setb xcompare.setpull xcompare.tail xcompare.headp )
set second = ( $second vddl vddl xcompare.tail xcompare.tail xcompare.outb xcompare.setpull )
set second = ( $second vddl xcompare.set vddl xcompare.setb xcompare.setpull vddl )
set second = ( $second vddl vddl )
let lv_peak = 0
let k = 1
repeat 68
  set a = $first[$&k]
  set b = $second[$&k]
  let lv_peak = max(lv_peak, vecmax(abs(v($a) - v($b))))
  let k = k + 1
end
print lv_peak
.endc
