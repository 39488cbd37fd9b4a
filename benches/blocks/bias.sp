bias unit bench

* supplies
vvdd vdd 0 {vdd}
vblock vdd vddblock 0

* 100 uA reference from vdd, on at 1 ns with a 0.5 ns ramp
iiref vdd source pwl(0 0 1n 0 1.5n 100u)
rsource vdd source 10meg
vpin source iref 0

* enable, low from 16 ns to 56 ns, 50 ps edges through 100 ohm
von drive 0 pwl(0 {vddl} 16n {vddl} 16.05n 0 56n 0 56.05n {vddl})
ron drive on 100

xdut iref on tail idacm idacb vddblock 0 bias

* tail line, 200 unit gates and their wiring less the ten sinks below
ctail tail 0 3p

* ten unit sinks at 0.5 V, their drains swung between 0.5 and 1.0 V at 2.5 GHz from 10 to 14 ns
vsink sink 0 pwl(0 0.5 10n 0.5 10.025n 1.0 10.2n 1.0 10.225n 0.5 10.4n 0.5 10.425n 1.0
+ 10.6n 1.0 10.625n 0.5 10.8n 0.5 10.825n 1.0 11n 1.0 11.025n 0.5 11.2n 0.5 11.225n 1.0
+ 11.4n 1.0 11.425n 0.5 11.6n 0.5 11.625n 1.0 11.8n 1.0 11.825n 0.5 12n 0.5 12.025n 1.0
+ 12.2n 1.0 12.225n 0.5 12.4n 0.5 12.425n 1.0 12.6n 1.0 12.625n 0.5 12.8n 0.5 12.825n 1.0
+ 13n 1.0 13.025n 0.5 13.2n 0.5 13.225n 1.0 13.4n 1.0 13.425n 0.5 13.6n 0.5 13.625n 1.0
+ 13.8n 1.0 13.825n 0.5)
xmsink sink tail 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* dac reference inputs
vdacm idacm dacm 0
xmdacm dacm dacm 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vdacb idacb dacb 0
xmdacb dacb dacb 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
tran 2p 72n 0 10p

* settled levels
meas tran tail_final avg v(tail) from=9n to=9.5n
meas tran pin_current avg i(vpin) from=9n to=9.5n
meas tran sink_current avg i(vsink) from=9n to=9.5n
meas tran dacm_current avg i(vdacm) from=9n to=9.5n
meas tran dacb_current avg i(vdacb) from=9n to=9.5n
meas tran block_current avg i(vblock) from=9n to=9.5n
meas tran pin_level avg v(iref) from=9n to=9.5n
meas tran dacm_level avg v(dacm) from=9n to=9.5n
meas tran dacb_level avg v(dacb) from=9n to=9.5n

* settling after the iref edge, last entry into the 1% band
let band = abs(v(tail) - tail_final)/tail_final - 0.01
meas tran tail_entry when band=0 fall=last from=1n to=9.5n
let settle_ps = (tail_entry - 1n)*1e12

* hold while the sinks switch
meas tran hold_high max v(tail) from=10n to=15n
meas tran hold_low min v(tail) from=10n to=15n

* off
meas tran tail_off avg v(tail) from=54n to=56n
meas tran dacm_off avg i(vdacm) from=54n to=56n
meas tran dacb_off avg i(vdacb) from=54n to=56n
meas tran block_off avg i(vblock) from=54n to=56n
meas tran pin_off avg v(iref) from=54n to=56n

* settling after the enable edge
meas tran tail_again avg v(tail) from=71.5n to=72n
let band_again = abs(v(tail) - tail_again)/tail_again - 0.01
meas tran tail_entry_again when band_again=0 fall=last from=56n to=72n
let enable_settle_ps = (tail_entry_again - 56n)*1e12

* device stress over the whole run, the follower and the clamp first, then every lv terminal pair
let vce_follow = v(xdut.collector) - v(tail)
meas tran vce_follow_max max vce_follow
meas tran vce_follow_min min vce_follow from=9n to=15n
let vce_clamp = v(iref) - v(xdut.base)
meas tran vce_clamp_max max vce_clamp
let lv = vector(9)
let lv[0] = vecmax(abs(v(xdut.replica) - v(tail)))
let lv[1] = vecmax(abs(v(xdut.replica)))
let lv[2] = vecmax(abs(v(tail)))
let lv[3] = vecmax(abs(v(xdut.copy) - v(tail)))
let lv[4] = vecmax(abs(v(xdut.copy)))
let lv[5] = vecmax(abs(v(xdut.base) - v(xdut.spill)))
let lv[6] = vecmax(abs(v(iref) - v(xdut.spill)))
let lv[7] = vecmax(abs(v(xdut.base) - v(iref)))
let lv[8] = vecmax(abs(v(xdut.spill)))
let lv_peak = vecmax(lv)
meas tran supply_peak max i(vblock)
meas tran pin_peak max v(iref) from=1n to=16n

let tail_mv = tail_final*1e3
let sink_ua = -sink_current/10*1e6
let iref_ua = pin_current*1e6
let idacm_ua = dacm_current*1e6
let idacb_ua = dacb_current*1e6
let sink_ratio = -sink_current/10/pin_current
let idacm_ratio = dacm_current/pin_current/0.3
let idacb_ratio = dacb_current/pin_current/0.1
let supply_ma = block_current*1e3
let power_mw = block_current*v(vdd)[0]*1e3
let pin_mv = pin_level*1e3
let dacm_mv = dacm_level*1e3
let dacb_mv = dacb_level*1e3
let hold_mv = max(hold_high - tail_final, tail_final - hold_low)*1e3
let hold_pct = hold_mv/tail_mv*100
let tail_off_mv = tail_off*1e3
let idacm_off_na = dacm_off*1e9
let idacb_off_na = dacb_off*1e9
let supply_off_ua = block_off*1e6
let pin_off_mv = pin_off*1e3
let vce_follow_mv = vce_follow_max*1e3
let vce_follow_low_mv = vce_follow_min*1e3
let vce_clamp_mv = vce_clamp_max*1e3
let lv_peak_mv = lv_peak*1e3
let emitter_peak_ma = supply_peak/2*1e3
let pin_peak_mv = pin_peak*1e3
print tail_mv sink_ua iref_ua idacm_ua idacb_ua sink_ratio idacm_ratio idacb_ratio
print settle_ps enable_settle_ps hold_mv hold_pct supply_ma power_mw pin_mv dacm_mv dacb_mv
print tail_off_mv idacm_off_na idacb_off_na supply_off_ua pin_off_mv
print vce_follow_mv vce_follow_low_mv vce_clamp_mv lv_peak_mv emitter_peak_ma pin_peak_mv
.endc
