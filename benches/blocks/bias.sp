bias unit bench

* supplies, the block's own current through vblock
vvdd vdd 0 {vdd}
vblock vdd vddblock 0

* 100 uA reference from vdd through a 10 Mohm source, on at 1 ns with a 0.5 ns edge
iiref vdd source dc 100u pwl(0 0 1n 0 1.5n 100u)
rsource vdd source 10meg
vpin source iref 0

* enable high, low from 40 ns to 60 ns, 50 ps edges through 100 ohm
von drive 0 dc {vddl} pwl(0 {vddl} 40n {vddl} 40.05n 0 60n 0 60.05n {vddl})
ron drive on 100

xdut iref on tail idacm idacb vddblock 0 bias

* tail line, 200 unit gates and their wiring less the ten sinks below
ctail tail 0 3p

* ten unit sinks at 0.5 V, their drains swung between 0.5 and 1.0 V at 2.5 GHz from 24 to 28 ns
vsink sink 0 dc 0.5 pwl(0 0.5 24n 0.5 24.025n 1.0 24.2n 1.0 24.225n 0.5 24.4n 0.5 24.425n 1.0
+ 24.6n 1.0 24.625n 0.5 24.8n 0.5 24.825n 1.0 25n 1.0 25.025n 0.5 25.2n 0.5 25.225n 1.0
+ 25.4n 1.0 25.425n 0.5 25.6n 0.5 25.625n 1.0 25.8n 1.0 25.825n 0.5 26n 0.5 26.025n 1.0
+ 26.2n 1.0 26.225n 0.5 26.4n 0.5 26.425n 1.0 26.6n 1.0 26.625n 0.5 26.8n 0.5 26.825n 1.0
+ 27n 1.0 27.025n 0.5 27.2n 0.5 27.225n 1.0 27.4n 1.0 27.425n 0.5 27.6n 0.5 27.625n 1.0
+ 27.8n 1.0 27.825n 0.5)
xmsink sink tail 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* dac reference inputs, each an npn over a diode as in current_dac
vdacm idacm dacm 0
xqdacm dacm dacm dacmref 0 npn13G2 Nx=1
xmdacm dacmref dacmref 0 0 sg13_lv_nmos w=1.2u l=3.5u ng=8 as=0.25p ad=0.25p ps=4.7u pd=4.7u
vdacb idacb dacb 0
xqdacb dacb dacb dacbref 0 npn13G2 Nx=1
xmdacb dacbref dacbref 0 0 sg13_lv_nmos w=1.2u l=3.5u ng=8 as=0.25p ad=0.25p ps=4.7u pd=4.7u

.control
let tail_dc = vector(2)
let dacm_dc = vector(2)
let dacb_dc = vector(2)

* operating point with the reference on
op
let tail_mv = v(tail)*1e3
let iref_ua = i(vpin)*1e6
let sink_ua = -i(vsink)/10*1e6
let idacm_ua = i(vdacm)*1e6
let idacb_ua = i(vdacb)*1e6
let sink_ratio = -i(vsink)/10/i(vpin)
let idacm_ratio = i(vdacm)/i(vpin)/0.3
let idacb_ratio = i(vdacb)/i(vpin)/0.1
let supply_ua = i(vblock)*1e6
let pin_mv = v(iref)*1e3
let dacm_mv = v(dacm)*1e3
let dacb_mv = v(dacb)*1e3
let vce_follow_mv = (v(xdut.top) - v(tail))*1e3
let vce_drop_mv = (v(vdd) - v(xdut.top))*1e3
let copy_mv = v(xdut.copy)*1e3
let tail_dc[0] = v(tail)
let dacm_dc[0] = i(vdacm)
let dacb_dc[0] = i(vdacb)
print tail_mv iref_ua sink_ua idacm_ua idacb_ua sink_ratio idacm_ratio idacb_ratio supply_ua
print pin_mv dacm_mv dacb_mv vce_follow_mv vce_drop_mv copy_mv

* power-up from the reference edge at 1 ns, sinks switching from 24 ns, off from 40 to 60 ns
tran 20p 80n 0 100p
let tail_final = const.tail_dc[0]
let dacm_final = const.dacm_dc[0]
let dacb_final = const.dacb_dc[0]
let tail_band = abs(v(tail) - tail_final)/tail_final - 0.01
let dacm_band = abs(i(vdacm) - dacm_final)/dacm_final - 0.01
let dacb_band = abs(i(vdacb) - dacb_final)/dacb_final - 0.01
meas tran tail_entry when tail_band=0 cross=last from=1n to=24n
meas tran dacm_entry when dacm_band=0 cross=last from=1n to=24n
meas tran dacb_entry when dacb_band=0 cross=last from=1n to=24n
meas tran tail_peak max v(tail) from=1n to=24n
meas tran dacm_peak max i(vdacm) from=1n to=24n
meas tran dacb_peak max i(vdacb) from=1n to=24n
meas tran hold_high max v(tail) from=24n to=29n
meas tran hold_low min v(tail) from=24n to=29n
meas tran tail_off avg v(tail) from=58n to=60n
meas tran dacm_off avg i(vdacm) from=58n to=60n
meas tran dacb_off avg i(vdacb) from=58n to=60n
meas tran block_off avg i(vblock) from=58n to=60n
meas tran again_entry when tail_band=0 cross=last from=60n to=80n
meas tran dacm_again when dacm_band=0 cross=last from=60n to=80n
meas tran supply_peak max i(vblock) from=1n to=80n
let tail_settle_ns = (tail_entry - 1n)*1e9
let idacm_settle_ns = (dacm_entry - 1n)*1e9
let idacb_settle_ns = (dacb_entry - 1n)*1e9
let bias_settle_ns = max(tail_settle_ns, max(idacm_settle_ns, idacb_settle_ns))
let tail_overshoot_pct = (tail_peak/tail_final - 1)*100
let idacm_overshoot_pct = (dacm_peak/dacm_final - 1)*100
let idacb_overshoot_pct = (dacb_peak/dacb_final - 1)*100
let hold_mv = max(hold_high - tail_final, tail_final - hold_low)*1e3
let tail_off_mv = tail_off*1e3
let idacm_off_na = dacm_off*1e9
let idacb_off_na = dacb_off*1e9
let supply_off_ua = block_off*1e6
let enable_settle_ns = (max(again_entry, dacm_again) - 60n)*1e9
let supply_peak_ma = supply_peak*1e3
print tail_settle_ns idacm_settle_ns idacb_settle_ns bias_settle_ns
print tail_overshoot_pct idacm_overshoot_pct idacb_overshoot_pct hold_mv
print tail_off_mv idacm_off_na idacb_off_na supply_off_ua enable_settle_ns supply_peak_ma
rusage time
.endc
