reference unit bench

* supplies, 1 us ramp from zero
vvdd vdd 0 pwl(0 0 1u {vdd})
vblock vdd vddblock 0
vsense vdd sense 0

* bandgap, ideal 1.2 V through 10 kohm, ramped with the supply
vbgsource bgsource 0 pwl(0 0 1u 1.2)
rbgsource bgsource vbg 10k

* pad common mode at vdd - 0.5 V, 20 mV up at 10 us
vpadcm padcm 0 pwl(0 0 1u {vdd-0.5} 10u {vdd-0.5} 10.001u {vdd-0.48})

xdut vbg sense vcmpin thrcm thrpk bleed vddblock 0 reference

* common-mode detector stand-in, a follower on two bleed units
xqdetector vdd padcm vcm 0 npn13G2 Nx=1
xqsdetectora vcm bleed detectora 0 npn13G2 Nx=1
xrdetectora detectora 0 0 rppd w=1u l=76.9u
xqsdetectorb vcm bleed detectorb 0 npn13G2 Nx=1
xrdetectorb detectorb 0 0 rppd w=1u l=76.9u
cvcm vcm 0 100f
vvcm vcm vcmpin 0

* lone npn at 10 uA for the absolute vbe
xqlone vdd padcm lone 0 npn13G2 Nx=1
ilone lone 0 10u

* detector sink unit on bleed, collector held at 1.3 V
vunit unit 0 1.3
xqsunit unit bleed unitemitter 0 npn13G2 Nx=1
xrunit unitemitter 0 0 rppd w=1u l=76.9u

* threshold loads, 1 uA each until 14 us, then released
rthrcm thrcm loadcm 1.27meg
rthrpk thrpk loadpk 1.47meg
vloadcm loadcm 0 pwl(0 0 14u 0 14.001u 1.27)
vloadpk loadpk 0 pwl(0 0 14u 0 14.001u 1.47)
cthrcm thrcm 0 200f
cthrpk thrpk 0 200f

.control
tran 1n 18u 0 5n

* settled levels
meas tran thrcm_level avg v(thrcm) from=9.5u to=10u
meas tran thrpk_level avg v(thrpk) from=9.5u to=10u
meas tran vcm_level avg v(vcm) from=9.5u to=10u
meas tran lone_level avg v(lone) from=9.5u to=10u
meas tran sense_level avg v(sense) from=9.5u to=10u
meas tran unit_current avg i(vunit) from=9.5u to=10u
meas tran vcm_current avg i(vvcm) from=9.5u to=10u
meas tran vbg_current avg i(vbgsource) from=9.5u to=10u
meas tran block_current avg i(vblock) from=9.5u to=10u
meas tran sense_current avg i(vsense) from=9.5u to=10u

* start-up, last entries into a 1 mV band
let cm_band = abs(v(thrcm) - thrcm_level) - 1m
let pk_band = abs(v(thrpk) - thrpk_level) - 1m
meas tran thrcm_up when cm_band=0 fall=last from=0 to=10u
meas tran thrpk_up when pk_band=0 fall=last from=0 to=10u

* vcm step, last entry into a 0.1 mV band
meas tran thrpk_stepped avg v(thrpk) from=13.5u to=14u
meas tran vcm_stepped avg v(vcm) from=13.5u to=14u
let step_band = abs(v(thrpk) - thrpk_stepped) - 0.1m
meas tran step_settle when step_band=0 fall=last from=10u to=14u
meas tran step_peak max v(thrpk) from=10u to=14u

* load release, last entries into a 0.1 mV band
meas tran thrcm_free avg v(thrcm) from=17.5u to=18u
meas tran thrpk_free avg v(thrpk) from=17.5u to=18u
meas tran thrcm_kick max v(thrcm) from=14u to=18u
meas tran thrpk_kick max v(thrpk) from=14u to=18u
let cm_free_band = abs(v(thrcm) - thrcm_free) - 0.1m
let pk_free_band = abs(v(thrpk) - thrpk_free) - 0.1m
meas tran thrcm_free_settle when cm_free_band=0 fall=last from=14u to=18u
meas tran thrpk_free_settle when pk_free_band=0 fall=last from=14u to=18u

* device stress over the whole run
let vce_master = v(xdut.master) - v(xdut.masteremitter)
let vce_replica = v(xdut.drop) - v(xdut.replica)
let vce_replica_sink = v(xdut.replica) - v(xdut.replicaa)
let vce_step_sink = v(xdut.step) - v(xdut.pksinka)
let vce_thrcm_sink = v(thrcm) - v(xdut.cmsinka)
meas tran vce_master_max max vce_master
meas tran vce_replica_max max vce_replica
meas tran vce_replica_sink_max max vce_replica_sink
meas tran vce_step_sink_max max vce_step_sink
meas tran vce_thrcm_sink_max max vce_thrcm_sink
let lv = vector(8)
let lv[0] = vecmax(abs(v(xdut.sinkbias)))
let lv[1] = vecmax(abs(v(xdut.tailbias)))
let lv[2] = vecmax(abs(v(xdut.coretail)))
let lv[3] = vecmax(abs(v(xdut.cmtail)))
let lv[4] = vecmax(abs(v(xdut.pktail)))
let lv[5] = vecmax(abs(v(xdut.coretail) - v(xdut.sinkbias)))
let lv[6] = vecmax(abs(v(xdut.cmtail) - v(xdut.tailbias)))
let lv[7] = vecmax(abs(v(xdut.pktail) - v(xdut.tailbias)))
let lv_peak = vecmax(lv)
meas tran supply_peak max i(vblock)

let thrcm_error_mv = (thrcm_level - vcm_level)*1e3
let thrcm_error_10ua_mv = (thrcm_level - lone_level)*1e3
let thrpk_error_mv = (thrpk_level - vcm_level - 0.2)*1e3
let thrpk_step_error_mv = (thrpk_stepped - vcm_stepped - 0.2)*1e3
let thrcm_mv = thrcm_level*1e3
let thrpk_mv = thrpk_level*1e3
let vcm_mv = vcm_level*1e3
let bleed_unit_ua = -unit_current*1e6
let vcm_load_na = vcm_current*1e9
let vbg_load_na = vbg_current*1e9
let sense_ua = sense_current*1e6
let supply_ua = (block_current + sense_current)*1e6
let power_mw = (block_current + sense_current)*sense_level*1e3
let supply_peak_ua = supply_peak*1e6
let thrcm_startup_ns = thrcm_up*1e9
let thrpk_startup_ns = thrpk_up*1e9
let thrpk_settle_ns = (step_settle - 10u)*1e9
let thrpk_overshoot_mv = (step_peak - thrpk_stepped)*1e3
let thrcm_load_mv = (thrcm_free - thrcm_level)*1e3
let thrpk_load_mv = (thrpk_free - thrpk_stepped)*1e3
let thrcm_kick_mv = (thrcm_kick - thrcm_free)*1e3
let thrpk_kick_mv = (thrpk_kick - thrpk_free)*1e3
let thrcm_release_ns = (thrcm_free_settle - 14u)*1e9
let thrpk_release_ns = (thrpk_free_settle - 14u)*1e9
let vce_master_mv = vce_master_max*1e3
let vce_replica_mv = vce_replica_max*1e3
let vce_replica_sink_mv = vce_replica_sink_max*1e3
let vce_step_sink_mv = vce_step_sink_max*1e3
let vce_thrcm_sink_mv = vce_thrcm_sink_max*1e3
let lv_peak_mv = lv_peak*1e3
print thrcm_error_mv thrcm_error_10ua_mv thrpk_error_mv thrpk_step_error_mv thrcm_mv thrpk_mv vcm_mv
print bleed_unit_ua vcm_load_na vbg_load_na sense_ua supply_ua supply_peak_ua power_mw
print thrcm_startup_ns thrpk_startup_ns thrpk_settle_ns thrpk_overshoot_mv
print thrcm_load_mv thrpk_load_mv thrcm_kick_mv thrpk_kick_mv thrcm_release_ns thrpk_release_ns
print vce_master_mv vce_replica_mv vce_replica_sink_mv vce_step_sink_mv vce_thrcm_sink_mv lv_peak_mv
.endc
