clock_buffer unit bench
vvdd vdd 0 {vdd}
vvfanout vfanout 0 {vdd}
vvref vref 0 {vdd}

* tail bias, one unit sink fed from an ideal reference
iref vref bias 100u
xmref bias bias 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
ifanoutref vref fanout_bias 100u
xmfanoutref fanout_bias fanout_bias 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* quadrature clocks, 2.5 GHz, each line from 50 ohm swinging 0.8 V open, q 100 ps behind i
vckip srcip 0 pulse({vdd-0.8} {vdd} 50p 25p 25p 175p 400p)
vckin srcin 0 pulse({vdd} {vdd-0.8} 50p 25p 25p 175p 400p)
vckqp srcqp 0 pulse({vdd-0.8} {vdd} 150p 25p 25p 175p 400p)
vckqn srcqn 0 pulse({vdd} {vdd-0.8} 150p 25p 25p 175p 400p)
rckip srcip ckip 50
rckin srcin ckin 50
rckqp srcqp ckqp 50
rckqn srcqn ckqn 50

xdut ckip ckin ckqp ckqn oip oin oqp oqn bias vdd 0 clock_buffer

* 250 fF per output line
coip oip 0 250f
coin oin 0 250f
coqp oqp 0 250f
coqn oqn 0 250f

* a second copy with the lane's fan-out, 25 fF for each of six clock inputs on i and five on q
* beside 100 fF of route
vfanoutip fsrcip 0 pulse({vdd-0.8} {vdd} 50p 25p 25p 175p 400p)
vfanoutin fsrcin 0 pulse({vdd} {vdd-0.8} 50p 25p 25p 175p 400p)
vfanoutqp fsrcqp 0 pulse({vdd-0.8} {vdd} 150p 25p 25p 175p 400p)
vfanoutqn fsrcqn 0 pulse({vdd} {vdd-0.8} 150p 25p 25p 175p 400p)
rfanoutip fsrcip fckip 50
rfanoutin fsrcin fckin 50
rfanoutqp fsrcqp fckqp 50
rfanoutqn fsrcqn fckqn 50
xfanout fckip fckin fckqp fckqn foip foin foqp foqn fanout_bias vfanout 0 clock_buffer
cfoip foip 0 250f
cfoin foin 0 250f
cfoqp foqp 0 225f
cfoqn foqn 0 225f

.control
tran 0.5p 3650p 1650p 0.5p

* settled levels, i high from 2062 ps and q high from 2162 ps
meas tran oip_high avg v(oip) from=2170p to=2250p
meas tran oin_low avg v(oin) from=2170p to=2250p
meas tran oip_low avg v(oip) from=2370p to=2450p
meas tran oin_high avg v(oin) from=2370p to=2450p
meas tran oqp_high avg v(oqp) from=2270p to=2350p
meas tran oqn_low avg v(oqn) from=2270p to=2350p
meas tran oqp_low avg v(oqp) from=2470p to=2550p
meas tran oqn_high avg v(oqn) from=2470p to=2550p
meas tran line_high avg v(ckip) from=2170p to=2250p
meas tran line_low avg v(ckip) from=2370p to=2450p
meas tran vsupply avg v(vdd) from=1650p to=3650p
let swings = vector(4)*0
let swings[0] = oip_high - oip_low
let swings[1] = oin_high - oin_low
let swings[2] = oqp_high - oqp_low
let swings[3] = oqn_high - oqn_low
let swing_mv = 1e3*vecmin(swings)
let swing_max_mv = 1e3*vecmax(swings)
let high_drop_mv = 1e3*(vsupply - min(min(oip_high, oin_high), min(oqp_high, oqn_high)))
let input_swing_mv = 1e3*(line_high - line_low)

* differential 10 to 90 % edges
let out_i = v(oip) - v(oin)
let out_q = v(oqp) - v(oqn)
let i10 = (oip_low - oin_high) + 0.1*(swings[0] + swings[1])
let i90 = (oip_low - oin_high) + 0.9*(swings[0] + swings[1])
let q10 = (oqp_low - oqn_high) + 0.1*(swings[2] + swings[3])
let q90 = (oqp_low - oqn_high) + 0.9*(swings[2] + swings[3])
meas tran rise_i trig out_i val=$&i10 rise=1 td=2000p targ out_i val=$&i90 rise=1 td=2000p
meas tran fall_i trig out_i val=$&i90 fall=1 td=2200p targ out_i val=$&i10 fall=1 td=2200p
meas tran rise_q trig out_q val=$&q10 rise=1 td=2100p targ out_q val=$&q90 rise=1 td=2100p
meas tran fall_q trig out_q val=$&q90 fall=1 td=2300p targ out_q val=$&q10 fall=1 td=2300p
let rise_ps = 1e12*max(rise_i, rise_q)
let fall_ps = 1e12*max(fall_i, fall_q)

* delay at the crossings of one period, rising and falling averaged
let in_i = v(ckip) - v(ckin)
let in_q = v(ckqp) - v(ckqn)
let fanout_in_i = v(fckip) - v(fckin)
let fanout_in_q = v(fckqp) - v(fckqn)
let fanout_out_i = v(foip) - v(foin)
let fanout_out_q = v(foqp) - v(foqn)
meas tran in_rise_i when in_i=0 rise=1 td=2400p
meas tran in_fall_i when in_i=0 fall=1 td=2600p
meas tran out_rise_i when out_i=0 rise=1 td=2400p
meas tran out_fall_i when out_i=0 fall=1 td=2600p
meas tran in_rise_q when in_q=0 rise=1 td=2500p
meas tran in_fall_q when in_q=0 fall=1 td=2700p
meas tran out_rise_q when out_q=0 rise=1 td=2500p
meas tran out_fall_q when out_q=0 fall=1 td=2700p
meas tran fanout_in_rise_i when fanout_in_i=0 rise=1 td=2400p
meas tran fanout_in_fall_i when fanout_in_i=0 fall=1 td=2600p
meas tran fanout_out_rise_i when fanout_out_i=0 rise=1 td=2400p
meas tran fanout_out_fall_i when fanout_out_i=0 fall=1 td=2600p
meas tran fanout_in_rise_q when fanout_in_q=0 rise=1 td=2500p
meas tran fanout_in_fall_q when fanout_in_q=0 fall=1 td=2700p
meas tran fanout_out_rise_q when fanout_out_q=0 rise=1 td=2500p
meas tran fanout_out_fall_q when fanout_out_q=0 fall=1 td=2700p
let delay_i = (out_rise_i - in_rise_i + out_fall_i - in_fall_i)/2
let delay_q = (out_rise_q - in_rise_q + out_fall_q - in_fall_q)/2
let fanout_delay_i = (fanout_out_rise_i - fanout_in_rise_i + fanout_out_fall_i - fanout_in_fall_i)/2
let fanout_delay_q = (fanout_out_rise_q - fanout_in_rise_q + fanout_out_fall_q - fanout_in_fall_q)/2
let delay_ps = 1e12*delay_i
let iq_skew_ps = 1e12*(delay_q - delay_i)
let fanout_iq_skew_ps = 1e12*(fanout_delay_q - fanout_delay_i)

* ringing beyond the settled levels
let over_i = max(vecmax(v(oip)) - oip_high, vecmax(v(oin)) - oin_high)
let over_q = max(vecmax(v(oqp)) - oqp_high, vecmax(v(oqn)) - oqn_high)
let under_i = max(oip_low - vecmin(v(oip)), oin_low - vecmin(v(oin)))
let under_q = max(oqp_low - vecmin(v(oqp)), oqn_low - vecmin(v(oqn)))
let overshoot_mv = 1e3*max(over_i, over_q)
let undershoot_mv = 1e3*max(under_i, under_q)

* supply, the terminations' share returns through the clock sources
let line_current = (v(srcip) - v(ckip) + v(srcin) - v(ckin) + v(srcqp) - v(ckqp) + v(srcqn) - v(ckqn))/50
meas tran ivdd avg i(vvdd) from=1650p to=3650p
meas tran line_average avg line_current from=1650p to=3650p
let supply_ma = -1e3*ivdd
let termination_ma = -1e3*line_average
let core_ma = supply_ma - termination_ma
let core_mw = core_ma*vsupply
let bias_ripple_mv = 1e3*(vecmax(v(bias)) - vecmin(v(bias)))

* device limits
let vce_i = min(vecmin(v(oip) - v(xdut.taili)), vecmin(v(oin) - v(xdut.taili)))
let vce_q = min(vecmin(v(oqp) - v(xdut.tailq)), vecmin(v(oqn) - v(xdut.tailq)))
let pair_vce_min_v = min(vce_i, vce_q)
let vce_i = max(vecmax(v(oip) - v(xdut.taili)), vecmax(v(oin) - v(xdut.taili)))
let vce_q = max(vecmax(v(oqp) - v(xdut.tailq)), vecmax(v(oqn) - v(xdut.tailq)))
let pair_vce_max_v = max(vce_i, vce_q)
let sink_vds_min_v = min(vecmin(v(xdut.sinki)), vecmin(v(xdut.sinkq)))
let sink_vds_max_v = max(vecmax(v(xdut.sinki)), vecmax(v(xdut.sinkq)))

print input_swing_mv swing_mv swing_max_mv high_drop_mv rise_ps fall_ps overshoot_mv undershoot_mv
print delay_ps iq_skew_ps fanout_iq_skew_ps
print supply_ma termination_ma core_ma core_mw bias_ripple_mv
print pair_vce_min_v pair_vce_max_v sink_vds_min_v sink_vds_max_v

* first harmonics over five whole periods on a uniform grid
linearize v(ckip) v(ckin) v(ckqp) v(ckqn) v(srcip) v(srcin) v(srcqp) v(srcqn) v(oip) v(oin) v(oqp) v(oqn) v(foip) v(foin) v(foqp) v(foqn)
let omega = 2*pi*2.5e9
let cosine = cos(omega*time)
let sine = sin(omega*time)

* duty cycle as the share of time above the crossing
let duty_input_pct = 100*mean((v(ckip) - v(ckin)) gt 0)
let duty_i_pct = 100*mean((v(oip) - v(oin)) gt 0)
let duty_q_pct = 100*mean((v(oqp) - v(oqn)) gt 0)
let duty_fanout_i_pct = 100*mean((v(foip) - v(foin)) gt 0)
let duty_fanout_q_pct = 100*mean((v(foqp) - v(foqn)) gt 0)

* termination as a parallel resistance and capacitance
let resistance = vector(4)*0
let capacitance = vector(4)*0
let reflection = vector(4)*0
let n = 0
foreach line ip in qp qn
  let vline = v(ck$line)
  let iline = (v(src$line) - v(ck$line))/50
  let va = mean(vline*cosine)
  let vb = -mean(vline*sine)
  let ia = mean(iline*cosine)
  let ib = -mean(iline*sine)
  let g = (ia*va + ib*vb)/(va^2 + vb^2)
  let b = (ib*va - ia*vb)/(va^2 + vb^2)
  let zr = g/(g^2 + b^2)
  let zi = -b/(g^2 + b^2)
  let resistance[n] = 1/g
  let capacitance[n] = b/omega
  let reflection[n] = sqrt(((zr - 50)^2 + zi^2)/((zr + 50)^2 + zi^2))
  let n = n + 1
end
let input_r_ohm = mean(resistance)
let input_r_spread_ohm = vecmax(resistance) - vecmin(resistance)
let input_c_ff = 1e15*vecmax(capacitance)
let return_loss_db = 20*log10(vecmax(reflection))

print duty_input_pct duty_i_pct duty_q_pct duty_fanout_i_pct duty_fanout_q_pct
print input_r_ohm input_r_spread_ohm input_c_ff return_loss_db
.endc
