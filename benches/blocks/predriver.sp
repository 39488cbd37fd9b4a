predriver unit bench
* the load and the reference run from their own sources, so i(vvdd) is the predriver's alone
vvdd vdd 0 {vdd}
vvload vload 0 {vdd}
vvref vref 0 {vdd}

* tail bias, one unit sink fed from an ideal reference
iref vref bias 100u
xmref bias bias 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cml_mux4 output, 10 Gb/s with isolated ones and zeros, through 100 ohm per side
* bits 0001111010000101111000, one bit per 100 ps from time zero
vsp sp 0 pwl(0p {vdd-0.3} 282p {vdd-0.3} 318p {vdd} 682p {vdd} 718p {vdd-0.3} 782p {vdd-0.3} 818p {vdd} 882p {vdd} 918p {vdd-0.3} 1282p {vdd-0.3} 1318p {vdd} 1382p {vdd} 1418p {vdd-0.3} 1482p {vdd-0.3} 1518p {vdd} 1882p {vdd} 1918p {vdd-0.3})
vsn sn 0 pwl(0p {vdd} 282p {vdd} 318p {vdd-0.3} 682p {vdd-0.3} 718p {vdd} 782p {vdd} 818p {vdd-0.3} 882p {vdd-0.3} 918p {vdd} 1282p {vdd} 1318p {vdd-0.3} 1382p {vdd-0.3} 1418p {vdd} 1482p {vdd} 1518p {vdd-0.3} 1882p {vdd-0.3} 1918p {vdd})
rsp sp inp 100
rsn sn inn 100
* collector node of the driving mux, estimate
csp inp 0 15f
csn inn 0 15f

xdut inp inn outp outn bias vdd 0 predriver

* main output pair, ideal 24 mA tail
xqloadp colp outp tail 0 npn13G2 Nx=8
xqloadn coln outn tail 0 npn13G2 Nx=8
itail tail 0 24m
* pad stand-in, 46 ohm termination beside the far-end 50 ohm, pad and stage capacitance,
* and a sink that brings the collectors to about 2.0 V
rcp vload colp 24
rcn vload coln 24
ccp colp 0 340f
ccn coln 0 340f
isp colp 0 8.5m
isn coln 0 8.5m

.control

* operating point with inp low and inn high
op
let per_emitter_ua = @q.xdut.xqfollown.qnpn13g2[ic] / 4 * 1e6
let follower_vbe_v = v(xdut.coln) - v(outn)
let out_dc_high_v = v(outn)
let out_dc_low_v = v(outp)
let tail_ua = i(vvdd) * -1e6
echo "follower_ua_per_emitter = $&per_emitter_ua"
echo "follower_vbe_v = $&follower_vbe_v"
echo "out_dc_high_v = $&out_dc_high_v"
echo "out_dc_low_v = $&out_dc_low_v"

tran 0.2p 2200p
let vdi = v(inp) - v(inn)
let vdo = v(outp) - v(outn)

* levels at the ends of four-bit runs
meas tran highp avg v(outp) from=620p to=700p
meas tran lowp avg v(outp) from=1220p to=1300p
meas tran highn avg v(outn) from=1220p to=1300p
meas tran lown avg v(outn) from=620p to=700p
meas tran inhigh avg v(inp) from=620p to=700p
meas tran inlow avg v(inp) from=1220p to=1300p
let swingp = highp - lowp
let swingn = highn - lown
let out_high_v = (highp + highn)/2
let swing_mv = 1e3*min(swingp, swingn)

* edges after runs, 10 to 90 %
let p10 = lowp + 0.1*swingp
let p90 = lowp + 0.9*swingp
let n10 = lown + 0.1*swingn
let n90 = lown + 0.9*swingn
let i10 = inlow + 0.1*(inhigh - inlow)
let i90 = inlow + 0.9*(inhigh - inlow)
meas tran trp trig v(outp) val=$&p10 rise=1 td=250p targ v(outp) val=$&p90 rise=1 td=250p
meas tran tfp trig v(outp) val=$&p90 fall=1 td=650p targ v(outp) val=$&p10 fall=1 td=650p
meas tran trn trig v(outn) val=$&n10 rise=1 td=650p targ v(outn) val=$&n90 rise=1 td=650p
meas tran tfn trig v(outn) val=$&n90 fall=1 td=250p targ v(outn) val=$&n10 fall=1 td=250p
meas tran tri trig v(inp) val=$&i10 rise=1 td=250p targ v(inp) val=$&i90 rise=1 td=250p
let rise_ps = 1e12*max(trp, trn)
let fall_ps = 1e12*max(tfp, tfn)
let input_rise_ps = 1e12*tri

* ringing beyond the settled levels, any bit
let overshoot_pct = 100*max((vecmax(v(outp)) - highp)/swingp, (vecmax(v(outn)) - highn)/swingn)
let undershoot_pct = 100*max((lowp - vecmin(v(outp)))/swingp, (lown - vecmin(v(outn)))/swingn)

* isolated bits reach
meas tran peak1 max v(outp) from=800p to=1000p
meas tran peak0 min v(outp) from=700p to=900p
let isolated_one_pct = 100*(peak1 - lowp)/swingp
let isolated_zero_pct = 100*(highp - peak0)/swingp

* differential delay at all eight crossings
let delays = vector(8)
let k = 1
while k <= 8
  meas tran dk trig vdi val=0 cross=$&k targ vdo val=0 cross=$&k
  let delays[k-1] = dk*1e12
  let k = k + 1
end
let delay_ps = mean(delays)
let delay_spread_ps = vecmax(delays) - vecmin(delays)

* supply, predriver only
meas tran ivdd avg i(vvdd) from=0p to=2200p
meas tran vsupply avg v(vdd) from=0p to=2200p
let supply_ma = -1e3*ivdd
let power_mw = supply_ma*vsupply

* device limits
let follower_vce_min_v = min(vecmin(v(vdd) - v(outp)), vecmin(v(vdd) - v(outn)))
let follower_vce_max_v = max(vecmax(v(vdd) - v(outp)), vecmax(v(vdd) - v(outn)))
let gain_vce_min_v = min(vecmin(v(xdut.colp) - v(xdut.tail)), vecmin(v(xdut.coln) - v(xdut.tail)))
let gain_vce_max_v = max(vecmax(v(xdut.colp) - v(xdut.tail)), vecmax(v(xdut.coln) - v(xdut.tail)))
let cascode_vce_max_v = vecmax(v(xdut.tail) - v(xdut.sinktop))
let sink_vds_min_v = vecmin(v(xdut.sinktop))
let sink_vds_max_v = vecmax(v(xdut.sinktop))

print out_high_v swing_mv rise_ps fall_ps input_rise_ps delay_ps delay_spread_ps
print overshoot_pct undershoot_pct isolated_one_pct isolated_zero_pct supply_ma power_mw
print follower_vce_min_v follower_vce_max_v gain_vce_min_v gain_vce_max_v cascode_vce_max_v sink_vds_min_v sink_vds_max_v
.endc
