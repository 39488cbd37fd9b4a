clock_buffer unit bench
vvdd vdd 0 {vdd}
vvlane vlane 0 {vdd}
vvref vref 0 {vdd}

* tail bias, one unit sink fed from an ideal reference
iref vref bias 100u
xmref bias bias 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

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

* a second copy with the lane's fan-out, six clock inputs on i and five on q
vlaneip lsrcip 0 pulse({vdd-0.8} {vdd} 50p 25p 25p 175p 400p)
vlanein lsrcin 0 pulse({vdd} {vdd-0.8} 50p 25p 25p 175p 400p)
vlaneqp lsrcqp 0 pulse({vdd-0.8} {vdd} 150p 25p 25p 175p 400p)
vlaneqn lsrcqn 0 pulse({vdd} {vdd-0.8} 150p 25p 25p 175p 400p)
rlaneip lsrcip lckip 50
rlanein lsrcin lckin 50
rlaneqp lsrcqp lckqp 50
rlaneqn lsrcqn lckqn 50
xlane lckip lckin lckqp lckqn loip loin loqp loqn bias vlane 0 clock_buffer
cloip loip 0 250f
cloin loin 0 250f
cloqp loqp 0 225f
cloqn loqn 0 225f

.control
tran 0.5p 3650p 1650p 0.5p
let period = 400p
let vdi = v(ckip) - v(ckin)
let vdq = v(ckqp) - v(ckqn)
let voi = v(oip) - v(oin)
let voq = v(oqp) - v(oqn)
let vli = v(lckip) - v(lckin)
let vlq = v(lckqp) - v(lckqn)
let vloi = v(loip) - v(loin)
let vloq = v(loqp) - v(loqn)

* settled levels, i high from 2062 ps and q high from 2162 ps
meas tran oiphigh avg v(oip) from=2170p to=2250p
meas tran oinlow avg v(oin) from=2170p to=2250p
meas tran oiplow avg v(oip) from=2370p to=2450p
meas tran oinhigh avg v(oin) from=2370p to=2450p
meas tran oqphigh avg v(oqp) from=2270p to=2350p
meas tran oqnlow avg v(oqn) from=2270p to=2350p
meas tran oqplow avg v(oqp) from=2470p to=2550p
meas tran oqnhigh avg v(oqn) from=2470p to=2550p
meas tran inhigh avg v(ckip) from=2170p to=2250p
meas tran inlow avg v(ckip) from=2370p to=2450p
meas tran vsupply avg v(vdd) from=1650p to=3650p
let swings = vector(4)
let swings[0] = oiphigh - oiplow
let swings[1] = oinhigh - oinlow
let swings[2] = oqphigh - oqplow
let swings[3] = oqnhigh - oqnlow
let swing_mv = 1e3*vecmin(swings)
let swing_max_mv = 1e3*vecmax(swings)
let high_drop_mv = 1e3*(vsupply - min(oiphigh, oinhigh, oqphigh, oqnhigh))
let input_swing_mv = 1e3*(inhigh - inlow)

* differential 10 to 90 % edges
let ihigh = (oiphigh - oinlow)
let ilow = (oiplow - oinhigh)
let qhigh = (oqphigh - oqnlow)
let qlow = (oqplow - oqnhigh)
let i10 = ilow + 0.1*(ihigh - ilow)
let i90 = ilow + 0.9*(ihigh - ilow)
let q10 = qlow + 0.1*(qhigh - qlow)
let q90 = qlow + 0.9*(qhigh - qlow)
meas tran rise_i trig voi val=$&i10 rise=1 td=2000p targ voi val=$&i90 rise=1 td=2000p
meas tran fall_i trig voi val=$&i90 fall=1 td=2200p targ voi val=$&i10 fall=1 td=2200p
meas tran rise_q trig voq val=$&q10 rise=1 td=2100p targ voq val=$&q90 rise=1 td=2100p
meas tran fall_q trig voq val=$&q90 fall=1 td=2300p targ voq val=$&q10 fall=1 td=2300p
let rise_ps = 1e12*max(rise_i, rise_q)
let fall_ps = 1e12*max(fall_i, fall_q)

* ringing beyond the settled levels
let over_i = max(vecmax(v(oip)) - oiphigh, vecmax(v(oin)) - oinhigh)
let over_q = max(vecmax(v(oqp)) - oqphigh, vecmax(v(oqn)) - oqnhigh)
let under_i = max(oiplow - vecmin(v(oip)), oinlow - vecmin(v(oin)))
let under_q = max(oqplow - vecmin(v(oqp)), oqnlow - vecmin(v(oqn)))
let overshoot_mv = 1e3*max(over_i, over_q)
let undershoot_mv = 1e3*max(under_i, under_q)

* duty cycle and delay over four periods
let duty = vector(4)
let delay = vector(4)
let lane_delay = vector(4)
let k = 1
while k <= 4
  meas tran upi when voi=0 rise=$&k
  meas tran downi when voi=0 fall=$&k td=$&upi
  meas tran upq when voq=0 rise=$&k
  meas tran downq when voq=0 fall=$&k td=$&upq
  meas tran inupi when vdi=0 rise=$&k
  meas tran indowni when vdi=0 fall=$&k td=$&inupi
  meas tran inupq when vdq=0 rise=$&k
  meas tran indownq when vdq=0 fall=$&k td=$&inupq
  meas tran lupi when vloi=0 rise=$&k
  meas tran ldowni when vloi=0 fall=$&k td=$&lupi
  meas tran lupq when vloq=0 rise=$&k
  meas tran ldownq when vloq=0 fall=$&k td=$&lupq
  meas tran linupi when vli=0 rise=$&k
  meas tran lindowni when vli=0 fall=$&k td=$&linupi
  meas tran linupq when vlq=0 rise=$&k
  meas tran lindownq when vlq=0 fall=$&k td=$&linupq
  let duty[0] = max(duty[0], abs((downi - upi)/period - 0.5))
  let duty[1] = max(duty[1], abs((downq - upq)/period - 0.5))
  let delay[0] = delay[0] + (upi - inupi + downi - indowni)/8
  let delay[1] = delay[1] + (upq - inupq + downq - indownq)/8
  let lane_delay[0] = lane_delay[0] + (lupi - linupi + ldowni - lindowni)/8
  let lane_delay[1] = lane_delay[1] + (lupq - linupq + ldownq - lindownq)/8
  let k = k + 1
end
let duty_error_pct = 100*max(duty[0], duty[1])
let delay_ps = 1e12*delay[0]
let iq_skew_ps = 1e12*(delay[1] - delay[0])
let lane_iq_skew_ps = 1e12*(lane_delay[1] - lane_delay[0])

* termination at 2.5 GHz, from the first harmonic of each line over five periods
linearize
let omega = 2*pi/period
let cosine = cos(omega*time)
let sine = sin(omega*time)
let resistance = vector(4)
let capacitance = vector(4)
let reflection = vector(4)
let n = 0
foreach line ip in qp qn
  let vline = v(ck$line)
  let iline = (v(src$line) - v(ck$line))/50
  let va = 2*mean(vline*cosine)
  let vb = -2*mean(vline*sine)
  let ia = 2*mean(iline*cosine)
  let ib = -2*mean(iline*sine)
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

* supply, the terminations' share returns through the clock sources
let iterm = (v(srcip) - v(ckip) + v(srcin) - v(ckin) + v(srcqp) - v(ckqp) + v(srcqn) - v(ckqn))/50
let supply_ma = -1e3*mean(i(vvdd))
let termination_ma = -1e3*mean(iterm)
let core_ma = supply_ma - termination_ma
let core_mw = core_ma*vsupply

* device limits
let pair_vce_min_v = min(vecmin(v(oip) - v(xdut.taili)), vecmin(v(oin) - v(xdut.taili)), vecmin(v(oqp) - v(xdut.tailq)), vecmin(v(oqn) - v(xdut.tailq)))
let pair_vce_max_v = max(vecmax(v(oip) - v(xdut.taili)), vecmax(v(oin) - v(xdut.taili)), vecmax(v(oqp) - v(xdut.tailq)), vecmax(v(oqn) - v(xdut.tailq)))
let sink_vds_min_v = min(vecmin(v(xdut.sinki)), vecmin(v(xdut.sinkq)))
let sink_vds_max_v = max(vecmax(v(xdut.sinki)), vecmax(v(xdut.sinkq)))

print input_swing_mv swing_mv swing_max_mv high_drop_mv rise_ps fall_ps overshoot_mv undershoot_mv
print duty_error_pct delay_ps iq_skew_ps lane_iq_skew_ps input_r_ohm input_r_spread_ohm input_c_ff return_loss_db
print supply_ma termination_ma core_ma core_mw
print pair_vce_min_v pair_vce_max_v sink_vds_min_v sink_vds_max_v
.endc
