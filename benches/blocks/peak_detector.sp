peak_detector unit bench

* supplies
vvdd vdd 0 {vdd}
vblock vdd vddblock 0

* bleed line from a replica master at 5 uA
ibleed vdd bleed 5u
xqsmaster bleed bleed masteremitter 0 npn13G2 Nx=1
xrmaster masteremitter 0 0 rppd w=1u l=76.9u
cbleed bleed 0 20f $ bleed line to the detectors

* pad at its mid level until 2 ns, then 32 ones and 32 zeros at 10 Gb/s through 25 ohm
vlow low 0 {vdd-0.7}
vstart start low pwl(0 0.2 2n 0.2 2.025n 0)
vpattern drive start pulse(0 0.4 2n 25p 25p 3.175n 6.4n)
rdrive drive pad 25
xpad pad vdd 0 pad
xdut pad out bleed vddblock 0 peak_detector

* sense_select load
iload out 0 1u
cload out 0 20f $ switch and route

* the same pad without the detector
rdriveref drive padref 25
xpadref padref vdd 0 pad

* lone npn at 10 uA from the pad's high level
vhigh high 0 {vdd-0.3}
xqlone vdd high lone 0 npn13G2 Nx=1
ilone lone 0 10u

* burst idle entry, pad from a long zero to vdd at 100 ns
vsurge surgedrive 0 pwl(0 {vdd-0.7} 100n {vdd-0.7} 100.025n {vdd})
rsurge surgedrive surgepad 25
vsurgesupply vdd surgesupply 0
xsurge surgepad surgeout bleed surgesupply 0 peak_detector
isurge surgeout 0 1u

* pad capacitance at the high level
vac acpad 0 dc {vdd-0.3} ac 1
xac acpad acout bleed vdd 0 peak_detector
iac acout 0 1u

.control
ac lin 5 1g 5g
let cpad = -imag(i(vac))/(2*pi*frequency)
meas ac pad_capacitance find cpad at=4g
let pad_ff = pad_capacitance*1e15
print pad_ff

tran 2p 309.2n 0 5p

* droop over the last zeros run
meas tran out_top find v(out) at=299.6n
meas tran out_bottom find v(out) at=302.8n
let droop_mv = (out_top - out_bottom)*1e3

* pad disturbance
let padshift = abs(v(pad) - v(padref))
meas tran pad_shift max padshift from=200n to=309.2n
let pad_shift_mv = pad_shift*1e3
let padmid = v(high)[0] - 0.2
meas tran pad_delay trig v(padref) val=$&padmid rise=40 targ v(pad) val=$&padmid rise=40
let pad_delay_ps = pad_delay*1e12

* supply
meas tran block_current avg i(vblock) from=296.4n to=309.2n
let supply_ua = block_current*1e6
let power_uw = block_current*v(vdd)[0]*1e6

* device stress
let vce_follow = v(vddblock) - v(out)
meas tran vce_follow_max max vce_follow
meas tran vce_follow_min min vce_follow
let vce_sink = v(xdut.sinkcollector) - v(xdut.sinkemitter)
meas tran vce_sink_max max vce_sink
meas tran vce_sink_min min vce_sink
let vce_idle = v(xsurge.sinkcollector) - v(xsurge.sinkemitter)
meas tran vce_idle_sink find vce_idle at=309n
let vce_idle_follow_v = v(surgesupply) - v(surgeout)
meas tran vce_idle_follow find vce_idle_follow_v at=309n
meas tran vce_surge_follow max vce_idle_follow_v
meas tran start_peak max i(vblock) from=1n to=10n
meas tran surge_peak max i(vsurgesupply) from=99n to=120n
let start_peak_ma = start_peak*1e3
let surge_peak_ma = surge_peak*1e3

print droop_mv pad_shift_mv pad_delay_ps supply_ua power_uw
print vce_follow_max vce_follow_min vce_sink_max vce_sink_min vce_idle_sink vce_idle_follow vce_surge_follow
print start_peak_ma surge_peak_ma

* reading at each sample, 100 ps before the ones run ends, on a uniform 2 ps grid
linearize v(out) v(pad) v(high) v(lone)
let reading = v(out) - v(pad) + v(high) - v(lone)
let count = 48
let error = vector(count)
let k = 0
while k < count
  let index = floor((2n + k*6.4n + 3.1n)/2p + 0.5)
  let error[k] = reading[index]
  let k = k + 1
end
let error_mv = error[count - 1]*1e3
let drift_mv = (error[count - 1] - error[count - 2])*1e3
let early_error_mv = reading[floor(305.5n/2p + 0.5)]*1e3

* settling from the mid level, the first sample after the last one outside 0.5 mV
let last = -1
let k = 0
while k < count
  if abs(error[k] - error[count - 1]) > 0.5m
    let last = k
  end
  let k = k + 1
end
let settle_ns = (last + 1)*6.4 + 3.1

print error_mv drift_mv early_error_mv settle_ns
.endc
