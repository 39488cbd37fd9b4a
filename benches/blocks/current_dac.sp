current_dac unit bench

* supplies, with the cell's own currents through vsupply and vsupplyl
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vsupply vdd vddcell 0
vsupplyl vddl vddlcell 0

* reference and receiving diode
iiref 0 iref 30u
xmload hold hold vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=32 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vpin hold out 0

* codes from 100 ohm, 511 to 512 at 20 ns and back at 170 ns
vcode0 level0 0 pwl(0 {vddl} 20n {vddl} 20.05n 0 170n 0 170.05n {vddl})
vcode1 level1 0 pwl(0 {vddl} 20n {vddl} 20.05n 0 170n 0 170.05n {vddl})
vcode2 level2 0 pwl(0 {vddl} 20n {vddl} 20.05n 0 170n 0 170.05n {vddl})
vcode3 level3 0 pwl(0 {vddl} 20n {vddl} 20.05n 0 170n 0 170.05n {vddl})
vcode4 level4 0 pwl(0 {vddl} 20n {vddl} 20.05n 0 170n 0 170.05n {vddl})
vcode5 level5 0 pwl(0 {vddl} 20n {vddl} 20.05n 0 170n 0 170.05n {vddl})
vcode6 level6 0 pwl(0 {vddl} 20n {vddl} 20.05n 0 170n 0 170.05n {vddl})
vcode7 level7 0 pwl(0 {vddl} 20n {vddl} 20.05n 0 170n 0 170.05n {vddl})
vcode8 level8 0 pwl(0 {vddl} 20n {vddl} 20.05n 0 170n 0 170.05n {vddl})
vcode9 level9 0 pwl(0 0 20n 0 20.05n {vddl} 170n {vddl} 170.05n 0)
rcode0 level0 code0 100
rcode1 level1 code1 100
rcode2 level2 code2 100
rcode3 level3 code3 100
rcode4 level4 code4 100
rcode5 level5 code5 100
rcode6 level6 code6 100
rcode7 level7 code7 100
rcode8 level8 code8 100
rcode9 level9 code9 100

xdut code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 iref out vddcell vddlcell 0 current_dac

* gear integration, because the default trapezoidal rule leaves the output current more than
* one LSB away from the new code's operating point 150 ns after a step
.options method=gear

.control
let codes = 1024
let pins = 21
let sink = vector(codes)
let supply = vector(codes)
let power = vector(codes)
let range_sink = vector(pins)
let range_pin = vector(pins)
let lsb_ideal = 8*30u/1024
let high = 0
let code = 0
let k = 0
let vdd_level = 0
let hold_full = 0
let natural = 0
let lowered = 0
let out_mv = 0
let iref_mv = 0
let cascode_mv = 0
let tail_mv = 0

* levels at code 511
op
let high = v(vddl)
let vdd_level = v(vdd)
let iref_mv = v(iref)*1e3
let cascode_mv = v(xdut.cascode)*1e3
let tail_mv = v(xdut.tail9)*1e3
destroy

* one operating point per code
while code < codes
  alter vcode0 dc = high*(code - 2*floor(code/2))
  alter vcode1 dc = high*(floor(code/2) - 2*floor(code/4))
  alter vcode2 dc = high*(floor(code/4) - 2*floor(code/8))
  alter vcode3 dc = high*(floor(code/8) - 2*floor(code/16))
  alter vcode4 dc = high*(floor(code/16) - 2*floor(code/32))
  alter vcode5 dc = high*(floor(code/32) - 2*floor(code/64))
  alter vcode6 dc = high*(floor(code/64) - 2*floor(code/128))
  alter vcode7 dc = high*(floor(code/128) - 2*floor(code/256))
  alter vcode8 dc = high*(floor(code/256) - 2*floor(code/512))
  alter vcode9 dc = high*floor(code/512)
  op
  let sink[code] = i(vpin)
  let supply[code] = i(vsupply) + i(vsupplyl)
  let power[code] = i(vsupply)*v(vdd) + i(vsupplyl)*v(vddl)
  let code = code + 1
  destroy
end

* linearity against the end-point line
setplot const
let lsb = (sink[1023] - sink[0])/1023
let ramp = vector(codes)
let inl = (sink - sink[0])/lsb - ramp
let step = sink[1,1023] - sink[0,1022]
let dnl = step/lsb - 1
let full_scale_ua = sink[1023]*1e6
let zero_scale_na = sink[0]*1e9
let gain_error_pct = (sink[1023]/(1023*lsb_ideal) - 1)*100
let inl_max_lsb = maximum(abs(inl))
let dnl_max_lsb = maximum(dnl)
let dnl_min_lsb = minimum(dnl)
let dnl_512_lsb = dnl[511]
let dnl_256_lsb = dnl[255]
let dnl_128_lsb = dnl[127]
let dnl_64_lsb = dnl[63]
let step_min_na = minimum(step)*1e9
let monotonic = minimum(step) gt 0
let supply_code0_ua = supply[0]*1e6
let supply_full_ua = supply[1023]*1e6
let supply_max_ua = maximum(supply)*1e6
let power_code0_mw = power[0]*1e3
let power_full_mw = power[1023]*1e3
print full_scale_ua zero_scale_na gain_error_pct inl_max_lsb dnl_max_lsb dnl_min_lsb
print dnl_512_lsb dnl_256_lsb dnl_128_lsb dnl_64_lsb step_min_na monotonic
print supply_code0_ua supply_full_ua supply_max_ua power_code0_mw power_full_mw
print iref_mv cascode_mv tail_mv

* full scale with the pin 0.5 V below the diode's level, then from 0.5 V to vdd - 0.4 V
op
let hold_full = v(hold)
let natural = i(vpin)
let out_mv = v(out)*1e3
destroy
alter vpin dc = 0.5
op
let lowered = i(vpin)
destroy
while k < pins
  alter vpin dc = hold_full - 0.5 - (vdd_level - 0.9)*k/(pins - 1)
  op
  let range_sink[k] = i(vpin)
  let range_pin[k] = v(out)
  destroy
  let k = k + 1
end
alter vpin dc = 0
setplot const
let rout_pct = (natural - lowered)/natural*100
let rout_mohm = 0.5/(natural - lowered)/1e6
let range_pct = maximum(abs(range_sink/natural - 1))*100
let range_low_v = range_pin[0]
let range_high_v = range_pin[pins - 1]
print out_mv rout_pct rout_mohm range_pct range_low_v range_high_v

* settling against the operating points of codes 512 and 511
tran 20p 320n
let error_up = abs(i(vpin) - sink[512])/lsb - 0.5
let error_down = abs(i(vpin) - sink[511])/lsb - 0.5
meas tran up_entry when error_up=0 cross=last from=20n to=170n
meas tran down_entry when error_down=0 cross=last from=170n to=320n
meas tran up_left find error_up at=120n
meas tran down_left find error_down at=270n
meas tran start_left find error_down at=19n
meas tran glitch_high max i(vpin) from=20n to=320n
meas tran glitch_low min i(vpin) from=20n to=320n
meas tran cascode_low min v(xdut.cascode) from=20n to=320n
meas tran tail_high max v(xdut.tail0) from=20n to=320n
meas tran mirror_high max v(xdut.mirror) from=20n to=320n
meas tran mirror_low min v(xdut.mirror) from=20n to=320n
let settle_up_ps = (up_entry - 20n)*1e12
let settle_down_ps = (down_entry - 170n)*1e12
let error_up_lsb = up_left + 0.5
let error_down_lsb = down_left + 0.5
let start_error_lsb = start_left + 0.5
let glitch_high_ua = glitch_high*1e6
let glitch_low_ua = glitch_low*1e6
let cascode_dip_mv = cascode_mv - cascode_low*1e3
let tail_peak_mv = tail_high*1e3
let mirror_swing_uv = (mirror_high - mirror_low)*1e6
print settle_up_ps settle_down_ps error_up_lsb error_down_lsb start_error_lsb
print glitch_high_ua glitch_low_ua cascode_dip_mv tail_peak_mv mirror_swing_uv
.endc
