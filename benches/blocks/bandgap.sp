bandgap unit bench

* supply, 1 us ramp from zero, then held at the corner level and stepped to both ends of the range
vvdd vdd 0 dc {vdd} pwl(0 0 1u {vdd} 6u {vdd} 6.2u 2.375 10u 2.375 10.2u 2.625 14u 2.625)
vblock vdd vddblock 0

xdut vbg vddblock 0 bandgap

* load, one follower base and its wiring
* the follower runs at about 45 uA, so that its base current stays under 1 uA. with 1.3 V on its
* collector base junction, weak avalanche outweighs the forward base current and the base sources
* current into vbg
vsense vbg base 0
xqload vdd base follower 0 npn13G2 Nx=1
rfollower follower 0 10k
cload vbg 0 200f

.control

* operating point at the corner's supply, which must be the running state
op
let op_vbg_mv = v(vbg)*1e3
let op_supply_ua = i(vblock)*1e6
print op_vbg_mv op_supply_ua

tran 1n 14u 0 2n

* settled levels
meas tran vbg_level avg v(vbg) from=5.5u to=6u
meas tran vbg_low avg v(vbg) from=9.5u to=10u
meas tran vbg_high avg v(vbg) from=13.5u to=14u
meas tran block_current avg i(vblock) from=5.5u to=6u
meas tran supply_level avg v(vdd) from=5.5u to=6u
meas tran load_current avg i(vsense) from=5.5u to=6u

* start-up, last entries into the 1% and 0.1% bands
let band = abs(v(vbg) - vbg_level)/vbg_level - 0.01
let fine = abs(v(vbg) - vbg_level)/vbg_level - 0.001
meas tran up_time when band=0 fall=last from=0 to=6u
meas tran settle_time when fine=0 fall=last from=0 to=6u
meas tran ramp_peak max v(vbg) from=0 to=6u

* core stress over the whole run
let vce_unit = v(xdut.mirror) - v(xdut.tail)
let vce_bank = v(xdut.drive) - v(xdut.emitter)
meas tran vce_unit_max max vce_unit
meas tran vce_bank_max max vce_bank
meas tran vce_unit_min min vce_unit from=5.5u to=14u
meas tran vce_bank_min min vce_bank from=5.5u to=14u
meas tran supply_peak max i(vblock)

let vbg_mv = vbg_level*1e3
let vbg_low_mv = vbg_low*1e3
let vbg_high_mv = vbg_high*1e3
let line_mv = (vbg_high - vbg_low)*1e3
let startup_ns = up_time*1e9
let startup_after_ramp_ns = startup_ns - 1000
let settle_after_ramp_ns = settle_time*1e9 - 1000
let peak_mv = ramp_peak*1e3
let supply_ua = block_current*1e6
let supply_peak_ua = supply_peak*1e6
let power_mw = block_current*supply_level*1e3
let load_ua = load_current*1e6
let vce_unit_mv = vce_unit_max*1e3
let vce_bank_mv = vce_bank_max*1e3
let vce_unit_low_mv = vce_unit_min*1e3
let vce_bank_low_mv = vce_bank_min*1e3
print vbg_mv vbg_low_mv vbg_high_mv line_mv
print startup_ns startup_after_ramp_ns settle_after_ramp_ns peak_mv
print supply_ua supply_peak_ua power_mw load_ua
print vce_unit_mv vce_bank_mv vce_unit_low_mv vce_bank_low_mv
.endc
