cml_to_cmos unit bench

* supplies
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* 1.25 GHz CML clock through 50 ohm, 30 ps edges, rising crossings at 215 ps + k 800 ps
vclkp clkp 0 pulse({vdd-0.3} {vdd} 200p 30p 30p 370p 800p)
vclkn clkn 0 pulse({vdd} {vdd-0.3} 200p 30p 30p 370p 800p)
rclkp clkp inp 50
rclkn clkn inn 50

xdut inp inn out vdd vddl 0 cml_to_cmos

* tspc clock input, three minimum inverters and their wiring
xloadp1 load1 out vddl vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xloadn1 load1 out 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xloadp2 load2 out vddl vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xloadn2 load2 out 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xloadp3 load3 out vddl vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xloadn3 load3 out 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
cload1 load1 0 2f $ estimate, next stage inside the divider
cload2 load2 0 2f $ estimate, next stage inside the divider
cload3 load3 0 2f $ estimate, next stage inside the divider
cwire out 0 10f $ estimate, route to the divider

.control
* the coupled gate takes about 10 ns to settle at the cold corner, so five whole periods from
* 11.4 ns are measured
tran 1p 16n 0 1p
let vin = v(inp) - v(inn)
let th = v(vddl)[0]/2
let lo = 0.1*v(vddl)[0]
let hi = 0.9*v(vddl)[0]

* delay, duty and edges on each of five periods
let periods = 5
let delays_rise = vector(periods)
let delays_fall = vector(periods)
let highs = vector(periods)
let rises = vector(periods)
let falls = vector(periods)
let k = 1
while k <= periods
  meas tran tinrise when vin=0 rise=$&k td=11.3n
  meas tran toutrise when v(out)=$&th rise=1 td=$&tinrise
  meas tran tinfall when vin=0 fall=1 td=$&tinrise
  meas tran toutfall when v(out)=$&th fall=1 td=$&tinfall
  meas tran trise trig v(out) val=$&lo rise=1 td=$&tinrise targ v(out) val=$&hi rise=1 td=$&tinrise
  meas tran tfall trig v(out) val=$&hi fall=1 td=$&tinfall targ v(out) val=$&lo fall=1 td=$&tinfall
  let delays_rise[k-1] = toutrise - tinrise
  let delays_fall[k-1] = toutfall - tinfall
  let highs[k-1] = toutfall - toutrise
  let rises[k-1] = trise
  let falls[k-1] = tfall
  let k = k + 1
end
let delay_rise = mean(delays_rise)*1e12
let delay_fall = mean(delays_fall)*1e12
let delay_skew = delay_rise - delay_fall
let duty = mean(highs)/800e-12*100
let out_rise = mean(rises)*1e12
let out_fall = mean(falls)*1e12
let spread = vector(2)
let spread[0] = vecmax(delays_rise) - vecmin(delays_rise)
let spread[1] = vecmax(delays_fall) - vecmin(delays_fall)
let period_spread = vecmax(spread)*1e12

* overshoot past the rails
meas tran out_high max v(out) from=11.4n to=15.4n
meas tran out_low min v(out) from=11.4n to=15.4n
let overshoot = (out_high - v(vddl)[0])*1e3
let undershoot = -out_low*1e3

* supply currents over the same five periods
meas tran ivdd avg i(vvdd) from=11.4n to=15.4n
meas tran ivddl avg i(vvddl) from=11.4n to=15.4n
let vdd_current = -ivdd*1e3
let vddl_current = -ivddl*1e3
let power = vdd_current*v(vdd)[0] + vddl_current*v(vddl)[0]

* largest voltage across two terminals of any lv device, whole run
let lv_peak = vecmax(v(vddl))
foreach node xdut.trip xdut.gate xdut.first xdut.pgate xdut.ngate out
  let lv_peak = max(lv_peak, vecmax(abs(v({$node}))))
  let lv_peak = max(lv_peak, vecmax(abs(v(vddl) - v({$node}))))
end
let lv_peak = max(lv_peak, vecmax(abs(v(xdut.gate) - v(xdut.first))))
let lv_peak = max(lv_peak, vecmax(abs(v(xdut.first) - v(xdut.pgate))))
let lv_peak = max(lv_peak, vecmax(abs(v(xdut.first) - v(xdut.ngate))))
let lv_peak = max(lv_peak, vecmax(abs(v(xdut.pgate) - v(out))))
let lv_peak = max(lv_peak, vecmax(abs(v(xdut.ngate) - v(out))))

* npn vce, whole run
let follower_vce = vector(2)
let follower_vce[0] = vecmin(v(vdd) - v(xdut.followp))
let follower_vce[1] = vecmin(v(vdd) - v(xdut.follown))
let pair_vce = vector(4)
let pair_vce[0] = vecmin(v(xdut.collectn) - v(xdut.tail))
let pair_vce[1] = vecmin(v(xdut.collectp) - v(xdut.tail))
let pair_vce[2] = vecmax(v(xdut.collectn) - v(xdut.tail))
let pair_vce[3] = vecmax(v(xdut.collectp) - v(xdut.tail))
let signal_vce_min = min(vecmin(follower_vce), vecmin(pair_vce[0,1]))
let signal_vce_max = max(vecmax(v(vdd) - v(xdut.followp)), vecmax(pair_vce[2,3]))
let signal_vce_max = max(signal_vce_max, vecmax(v(vdd) - v(xdut.collectp)))
let tail_vce_max = vecmax(v(xdut.tail))
let tail_vce_min = vecmin(v(xdut.tail))

print delay_rise delay_fall delay_skew period_spread duty out_rise out_fall overshoot undershoot
print vdd_current vddl_current power lv_peak signal_vce_min signal_vce_max tail_vce_min tail_vce_max
.endc
