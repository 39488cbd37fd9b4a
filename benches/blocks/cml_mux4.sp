cml_mux4 unit bench
* the load and the bias reference run from their own source, so i(vvdd) is the block's alone
vvdd vdd 0 {vdd}
vaux aux 0 {vdd}

* tail bias, one unit sink fed from an ideal reference
iref aux bias 100u
xmref bias bias 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* quadrature clocks, 2.5 GHz, through 50 ohm
vcip sip 0 pulse({vdd-0.3} {vdd} 85p 30p 30p 170p 400p)
vcin sin 0 pulse({vdd} {vdd-0.3} 85p 30p 30p 170p 400p)
vcqp sqp 0 pulse({vdd-0.3} {vdd} 185p 30p 30p 170p 400p)
vcqn sqn 0 pulse({vdd} {vdd-0.3} 185p 30p 30p 170p 400p)
rcip sip ckip 50
rcin sin ckin 50
rcqp sqp ckqp 50
rcqn sqn ckqn 50

* retimed data, stream k launched 30 ps after the edge that opens slot k + 2
vd0p s0p 0 pwl(0p {vdd} 715p {vdd} 745p {vdd-0.3} 1915p {vdd-0.3} 1945p {vdd} 2315p {vdd} 2345p {vdd-0.3} 3115p {vdd-0.3} 3145p {vdd} 3515p {vdd} 3545p {vdd-0.3} 4315p {vdd-0.3} 4345p {vdd} 5115p {vdd} 5145p {vdd-0.3} 5515p {vdd-0.3} 5545p {vdd} 6315p {vdd} 6345p {vdd-0.3} 6715p {vdd-0.3} 6745p {vdd} 7115p {vdd} 7145p {vdd-0.3} 7515p {vdd-0.3} 7545p {vdd} 8315p {vdd} 8345p {vdd-0.3} 8715p {vdd-0.3} 8745p {vdd} 10315p {vdd} 10345p {vdd-0.3} 10715p {vdd-0.3} 10745p {vdd} 11515p {vdd} 11545p {vdd-0.3} 12715p {vdd-0.3} 12745p {vdd} 13515p {vdd} 13545p {vdd-0.3})
rd0p s0p d0p 50
vd0n s0n 0 pwl(0p {vdd-0.3} 715p {vdd-0.3} 745p {vdd} 1915p {vdd} 1945p {vdd-0.3} 2315p {vdd-0.3} 2345p {vdd} 3115p {vdd} 3145p {vdd-0.3} 3515p {vdd-0.3} 3545p {vdd} 4315p {vdd} 4345p {vdd-0.3} 5115p {vdd-0.3} 5145p {vdd} 5515p {vdd} 5545p {vdd-0.3} 6315p {vdd-0.3} 6345p {vdd} 6715p {vdd} 6745p {vdd-0.3} 7115p {vdd-0.3} 7145p {vdd} 7515p {vdd} 7545p {vdd-0.3} 8315p {vdd-0.3} 8345p {vdd} 8715p {vdd} 8745p {vdd-0.3} 10315p {vdd-0.3} 10345p {vdd} 10715p {vdd} 10745p {vdd-0.3} 11515p {vdd-0.3} 11545p {vdd} 12715p {vdd} 12745p {vdd-0.3} 13515p {vdd-0.3} 13545p {vdd})
rd0n s0n d0n 50
vd1p s1p 0 pwl(0p {vdd} 815p {vdd} 845p {vdd-0.3} 1215p {vdd-0.3} 1245p {vdd} 1615p {vdd} 1645p {vdd-0.3} 2415p {vdd-0.3} 2445p {vdd} 2815p {vdd} 2845p {vdd-0.3} 3215p {vdd-0.3} 3245p {vdd} 4415p {vdd} 4445p {vdd-0.3} 4815p {vdd-0.3} 4845p {vdd} 6015p {vdd} 6045p {vdd-0.3} 6815p {vdd-0.3} 6845p {vdd} 7615p {vdd} 7645p {vdd-0.3} 8415p {vdd-0.3} 8445p {vdd} 8815p {vdd} 8845p {vdd-0.3} 9215p {vdd-0.3} 9245p {vdd} 9615p {vdd} 9645p {vdd-0.3} 10015p {vdd-0.3} 10045p {vdd} 10415p {vdd} 10445p {vdd-0.3} 10815p {vdd-0.3} 10845p {vdd} 13615p {vdd} 13645p {vdd-0.3})
rd1p s1p d1p 50
vd1n s1n 0 pwl(0p {vdd-0.3} 815p {vdd-0.3} 845p {vdd} 1215p {vdd} 1245p {vdd-0.3} 1615p {vdd-0.3} 1645p {vdd} 2415p {vdd} 2445p {vdd-0.3} 2815p {vdd-0.3} 2845p {vdd} 3215p {vdd} 3245p {vdd-0.3} 4415p {vdd-0.3} 4445p {vdd} 4815p {vdd} 4845p {vdd-0.3} 6015p {vdd-0.3} 6045p {vdd} 6815p {vdd} 6845p {vdd-0.3} 7615p {vdd-0.3} 7645p {vdd} 8415p {vdd} 8445p {vdd-0.3} 8815p {vdd-0.3} 8845p {vdd} 9215p {vdd} 9245p {vdd-0.3} 9615p {vdd-0.3} 9645p {vdd} 10015p {vdd} 10045p {vdd-0.3} 10415p {vdd-0.3} 10445p {vdd} 10815p {vdd} 10845p {vdd-0.3} 13615p {vdd-0.3} 13645p {vdd})
rd1n s1n d1n 50
vd2p s2p 0 pwl(0p {vdd} 915p {vdd} 945p {vdd-0.3} 3315p {vdd-0.3} 3345p {vdd} 3715p {vdd} 3745p {vdd-0.3} 5715p {vdd-0.3} 5745p {vdd} 6515p {vdd} 6545p {vdd-0.3} 8115p {vdd-0.3} 8145p {vdd} 8515p {vdd} 8545p {vdd-0.3} 8915p {vdd-0.3} 8945p {vdd} 9315p {vdd} 9345p {vdd-0.3} 10515p {vdd-0.3} 10545p {vdd} 12115p {vdd} 12145p {vdd-0.3} 12915p {vdd-0.3} 12945p {vdd} 13315p {vdd} 13345p {vdd-0.3})
rd2p s2p d2p 50
vd2n s2n 0 pwl(0p {vdd-0.3} 915p {vdd-0.3} 945p {vdd} 3315p {vdd} 3345p {vdd-0.3} 3715p {vdd-0.3} 3745p {vdd} 5715p {vdd} 5745p {vdd-0.3} 6515p {vdd-0.3} 6545p {vdd} 8115p {vdd} 8145p {vdd-0.3} 8515p {vdd-0.3} 8545p {vdd} 8915p {vdd} 8945p {vdd-0.3} 9315p {vdd-0.3} 9345p {vdd} 10515p {vdd} 10545p {vdd-0.3} 12115p {vdd-0.3} 12145p {vdd} 12915p {vdd} 12945p {vdd-0.3} 13315p {vdd-0.3} 13345p {vdd})
rd2n s2n d2n 50
vd3p s3p 0 pwl(0p {vdd} 615p {vdd} 645p {vdd-0.3} 1815p {vdd-0.3} 1845p {vdd} 2215p {vdd} 2245p {vdd-0.3} 2615p {vdd-0.3} 2645p {vdd} 3415p {vdd} 3445p {vdd-0.3} 4215p {vdd-0.3} 4245p {vdd} 5415p {vdd} 5445p {vdd-0.3} 5815p {vdd-0.3} 5845p {vdd} 6215p {vdd} 6245p {vdd-0.3} 6615p {vdd-0.3} 6645p {vdd} 7015p {vdd} 7045p {vdd-0.3} 7815p {vdd-0.3} 7845p {vdd} 9815p {vdd} 9845p {vdd-0.3} 10215p {vdd-0.3} 10245p {vdd} 10615p {vdd} 10645p {vdd-0.3} 12215p {vdd-0.3} 12245p {vdd} 13415p {vdd} 13445p {vdd-0.3})
rd3p s3p d3p 50
vd3n s3n 0 pwl(0p {vdd-0.3} 615p {vdd-0.3} 645p {vdd} 1815p {vdd} 1845p {vdd-0.3} 2215p {vdd-0.3} 2245p {vdd} 2615p {vdd} 2645p {vdd-0.3} 3415p {vdd-0.3} 3445p {vdd} 4215p {vdd} 4245p {vdd-0.3} 5415p {vdd-0.3} 5445p {vdd} 5815p {vdd} 5845p {vdd-0.3} 6215p {vdd-0.3} 6245p {vdd} 6615p {vdd} 6645p {vdd-0.3} 7015p {vdd-0.3} 7045p {vdd} 7815p {vdd} 7845p {vdd-0.3} 9815p {vdd-0.3} 9845p {vdd} 10215p {vdd} 10245p {vdd-0.3} 10615p {vdd-0.3} 10645p {vdd} 12215p {vdd} 12245p {vdd-0.3} 13415p {vdd-0.3} 13445p {vdd})
rd3n s3n d3n 50

xdut d0p d0n d1p d1n d2p d2n d3p d3n ckip ckin ckqp ckqn outp outn bias vdd 0 cml_mux4

* load, the predriver driving a stand-in of the main output pair with a full 24 mA tail
xpre outp outn prep pren bias aux 0 predriver
xqmainp colp prep maintail 0 npn13G2 Nx=8
xqmainn coln pren maintail 0 npn13G2 Nx=8
imain maintail 0 24m
rcolp aux colp 24
rcoln aux coln 24
ccolp colp 0 340f
ccoln coln 0 340f

.control
tran 1p 13800p 0 1p
meas tran ivdd avg i(vvdd) from=900p to=13800p
meas tran vsupply avg v(vdd) from=900p to=13800p
let supply_ma = -ivdd*1e3
let power_mw = supply_ma*vsupply

* device limits over the whole run
let vce = vecmin(v(outp) - v(xdut.emitter0))
let vcemax = vecmax(v(outp) - v(xdut.emitter0))
let vcesteer = 10
let vcefollow = 10
let vcecomb = 10
let vcecombmax = 0
foreach k 0 1 2 3
  let vce = min(vce, vecmin(v(outp) - v(xdut.emitter$k)))
  let vce = min(vce, vecmin(v(outn) - v(xdut.emitter$k)))
  let vcemax = max(vcemax, vecmax(v(outp) - v(xdut.emitter$k)))
  let vcemax = max(vcemax, vecmax(v(outn) - v(xdut.emitter$k)))
  let vcesteer = min(vcesteer, vecmin(v(xdut.emitter$k) - v(xdut.tail)))
  let vcefollow = min(vcefollow, vecmin(v(vdd) - v(xdut.select$k)))
  let vcecomb = min(vcecomb, vecmin(v(xdut.phase$k) - v(xdut.common_i)))
  let vcecomb = min(vcecomb, vecmin(v(xdut.phase$k) - v(xdut.common_q)))
  let vcecombmax = max(vcecombmax, vecmax(v(xdut.phase$k) - v(xdut.common_i)))
  let vcecombmax = max(vcecombmax, vecmax(v(xdut.phase$k) - v(xdut.common_q)))
end
let data_vce_min_mv = vce*1e3
let data_vce_max_mv = vcemax*1e3
let steer_vce_min_mv = vcesteer*1e3
let follower_vce_min_mv = vcefollow*1e3
let combiner_vce_min_mv = vcecomb*1e3
let combiner_vce_max_mv = vcecombmax*1e3
let tail_sink_vce_min_mv = vecmin(v(xdut.tail) - v(xdut.tail_emitter))*1e3
let tail_sink_vce_max_mv = vecmax(v(xdut.tail) - v(xdut.tail_emitter))*1e3
let unit_drain_min_mv = min(vecmin(v(xdut.sink_i)), vecmin(v(xdut.sink_q)))*1e3
let unit_drain_max_mv = max(max(vecmax(v(xdut.sink_i)), vecmax(v(xdut.sink_q))), vecmax(v(xdut.reference)))*1e3
print supply_ma power_mw
print data_vce_min_mv data_vce_max_mv steer_vce_min_mv follower_vce_min_mv combiner_vce_min_mv combiner_vce_max_mv
print tail_sink_vce_min_mv tail_sink_vce_max_mv unit_drain_min_mv unit_drain_max_mv

* output on a 1 ps grid, bit b opens at first + 100 b
linearize v(outp) v(outn)
let vd = v(outp) - v(outn)
let vp = v(outp)
* expected serial bits, prbs7, bit 0 opens at first
compose expect values 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0
let bits = length(expect)
let first = 900

* zero crossings at slot boundaries
let missed_edges = 0
let offsum = vector(4)*0
let offcnt = vector(4)*0
let offmin = 1e3
let offmax = -1e3
let b = 1
while b < bits
  if abs(expect[b] - expect[b-1]) > 0.5
    let sense = 2*expect[b] - 1
    let tb = first + 100*b
    let j = tb - 40
    let found = 0
    let n = 0
    while n < 120
      if found < 0.5
        let v1 = vd[j]*sense
        let v2 = vd[j+1]*sense
        if v1 <= 0
          if v2 > 0
            let offset = j + v1/(v1 - v2) - tb
            let slot = b - 4*floor(b/4)
            let offsum[slot] = offsum[slot] + offset
            let offcnt[slot] = offcnt[slot] + 1
            let offmin = min(offmin, offset)
            let offmax = max(offmax, offset)
            let found = 1
          end
        end
      end
      let j = j + 1
      let n = n + 1
    end
    if found < 0.5
      let missed_edges = missed_edges + 1
    end
  end
  let b = b + 1
end
let offmean = offsum/offcnt
let delay_ps = mean(offmean)
let eye_width_ps = 100 - (offmax - offmin)
let slot0_ps = 100 + offmean[1] - offmean[0]
let slot1_ps = 100 + offmean[2] - offmean[1]
let slot2_ps = 100 + offmean[3] - offmean[2]
let slot3_ps = 100 + offmean[0] - offmean[3]

* levels and wrong bits at the eye centres
let sample = vector(bits)*0
let sample_p = vector(bits)*0
let b = 0
while b < bits
  let t = first + 100*b + delay_ps + 50
  let j = floor(t)
  let f = t - j
  let sample[b] = vd[j]*(1 - f) + vd[j+1]*f
  let sample_p[b] = vp[j]*(1 - f) + vp[j+1]*f
  let b = b + 1
end
let wrong_bits = 0
let low_max = -10
let high_min = 10
let high_sum = 0
let low_sum = 0
let ones = 0
let b = 0
while b < bits
  if expect[b] > 0.5
    let high_min = min(high_min, sample[b])
    let high_sum = high_sum + sample_p[b]
    let ones = ones + 1
    if sample[b] < 0
      let wrong_bits = wrong_bits + 1
    end
  else
    let low_max = max(low_max, sample[b])
    let low_sum = low_sum + sample_p[b]
    if sample[b] > 0
      let wrong_bits = wrong_bits + 1
    end
  end
  let b = b + 1
end
let eye_height_mv = (high_min - low_max)*1e3
let swing_mv = (high_sum/ones - low_sum/(bits - ones))*1e3
let high_below_vdd_mv = (tran1.vsupply - high_sum/ones)*1e3
let amplitude = mean(abs(sample))

* 10 to 90 % edges and glitches between equal bits
let rise_ps = 0
let fall_ps = 0
let glitch = 0
let b = 1
while b < bits
  let tb = first + 100*b
  if abs(expect[b] - expect[b-1]) > 0.5
    let sense = 2*expect[b] - 1
    let j = tb - 40
    let t10 = 0
    let t90 = 0
    let n = 0
    while n < 140
      let v1 = vd[j]*sense
      let v2 = vd[j+1]*sense
      if t10 < 0.5
        if v1 <= -0.8*amplitude
          if v2 > -0.8*amplitude
            let t10 = j + (v1 + 0.8*amplitude)/(v1 - v2)
          end
        end
      end
      if t90 < 0.5
        if v1 <= 0.8*amplitude
          if v2 > 0.8*amplitude
            let t90 = j + (v1 - 0.8*amplitude)/(v1 - v2)
          end
        end
      end
      let j = j + 1
      let n = n + 1
    end
    if t10 < 0.5
      let missed_edges = missed_edges + 1
    end
    if t90 < 0.5
      let missed_edges = missed_edges + 1
    end
    if sense > 0
      let rise_ps = max(rise_ps, t90 - t10)
    else
      let fall_ps = max(fall_ps, t90 - t10)
    end
  else
    let sense = 2*expect[b] - 1
    let reference = (sample[b-1] + sample[b])*sense/2
    let j = floor(tb - 50 + delay_ps)
    let n = 0
    while n < 100
      let glitch = max(glitch, reference - vd[j]*sense)
      let j = j + 1
      let n = n + 1
    end
  end
  let b = b + 1
end
let glitch_mv = glitch*1e3
let glitch_pct = glitch/amplitude*100

print bits wrong_bits missed_edges eye_height_mv eye_width_ps swing_mv high_below_vdd_mv delay_ps
print slot0_ps slot1_ps slot2_ps slot3_ps rise_ps fall_ps glitch_mv glitch_pct
.endc
