cml_divider unit bench
vvdd vdd 0 {vdd}
vvddz vddz 0 {vdd}

* tail bias, one unit sink fed from an ideal reference
vaux aux 0 {vdd}
iref aux bias 100u
xmref bias bias 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* 2.5 GHz clock through 50 ohm, rising crossings at 100 ps + k 400 ps
vckp sckp 0 pulse({vdd-0.3} {vdd} 87.5p 25p 25p 175p 400p)
vckn sckn 0 pulse({vdd} {vdd-0.3} 87.5p 25p 25p 175p 400p)
rckp sckp ckp 50
rckn sckn ckn 50

* divider started from the operating point
xdut ckp ckn oip oin oqp oqn bias vdd 0 cml_divider

* two cml_mux2 clock inputs and the cml_to_cmos on oi, two cml_mux2 on oq
clip oip 0 75f
clin oin 0 75f
clqp oqp 0 50f
clqn oqn 0 50f

* second divider whose bias appears at 1 ns
iref_z aux biasz pwl(0 0 1n 0 1.02n 1m)
xmref_z biasz biasz 0 0 sg13_lv_nmos w=4u l=0.5u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u
rckp_z sckp ckpz 50
rckn_z sckn cknz 50
xdutz ckpz cknz oipz oinz oqpz oqnz biasz vddz 0 cml_divider
clipz oipz 0 75f
clinz oinz 0 75f
clqpz oqpz 0 50f
clqnz oqnz 0 50f

.control
tran 0.5p 10n 0 1p
let vc = v(ckp) - v(ckn)
let vi = v(oip) - v(oin)
let vq = v(oqp) - v(oqn)
let vcz = v(ckpz) - v(cknz)
let viz = v(oipz) - v(oinz)

* clock edges at the ports, steady state
meas tran tcr when vc=0 rise=1 td=8050p
meas tran tcf when vc=0 fall=1 td=8050p

* output edges after them
meas tran tir when vi=0 rise=1 td=8050p
meas tran tif when vi=0 fall=1 td=8050p
meas tran tqr when vq=0 rise=1 td=8050p
meas tran tqf when vq=0 fall=1 td=8050p
let delay_i_rise_ps = 1e12*(tir - tcr) - 400*floor(1e12*(tir - tcr)/400)
let delay_i_fall_ps = 1e12*(tif - tcr) - 400*floor(1e12*(tif - tcr)/400)
let delay_q_rise_ps = 1e12*(tqr - tcf) - 400*floor(1e12*(tqr - tcf)/400)
let delay_q_fall_ps = 1e12*(tqf - tcf) - 400*floor(1e12*(tqf - tcf)/400)

* duty and oq lag, modulo the 800 ps period
let duty_i_pct = 100*((tif - tir)*1e12 - 800*floor(1e12*(tif - tir)/800))/800
let duty_q_pct = 100*((tqf - tqr)*1e12 - 800*floor(1e12*(tqf - tqr)/800))/800
let spacing_rise_ps = 1e12*(tqr - tir) - 800*floor(1e12*(tqr - tir)/800)
let spacing_fall_ps = 1e12*(tqf - tif) - 800*floor(1e12*(tqf - tif)/800)

* levels
meas tran high_i max v(oip) from=8n to=10n
meas tran low_i min v(oip) from=8n to=10n
meas tran high_q max v(oqp) from=8n to=10n
meas tran low_q min v(oqp) from=8n to=10n
let swing_i_mv = 1e3*(high_i - low_i)
let swing_q_mv = 1e3*(high_q - low_q)

* first valid edge from the operating point, checked over the next ten
meas tran tpos when vi=0.2 cross=1
meas tran tneg when vi=-0.2 cross=1
let tsettle = min(tpos, tneg)
meas tran tfirst when vi=0 cross=1 td=$&tsettle
meas tran ttenth when vi=0 cross=11 td=$&tsettle
let first_edge_ps = 1e12*tfirst
let first_edge_lag_ps = 1e12*(tfirst - tcr) - 400*floor(1e12*(tfirst - tcr)/400)
let ten_edges_error_ps = 1e12*(ttenth - tfirst) - 4000

* same from a zero-bias start, timed from the bias step
meas tran tposz when viz=0.2 cross=1
meas tran tnegz when viz=-0.2 cross=1
let tsettlez = min(tposz, tnegz)
meas tran tfirstz when viz=0 cross=1 td=$&tsettlez
meas tran ttenthz when viz=0 cross=11 td=$&tsettlez
let bias90 = 0.9*v(bias)[0]
meas tran tbiasz when v(biasz)=$&bias90 rise=1
let zero_bias_first_edge_ps = 1e12*tfirstz - 1000
let zero_bias_settle_ps = 1e12*tbiasz - 1000
let zero_bias_ten_edges_error_ps = 1e12*(ttenthz - tfirstz) - 4000

* supply, first divider only
meas tran ivdd avg i(vvdd) from=8n to=10n
meas tran vsupply avg v(vdd) from=8n to=10n
let supply_ma = -1e3*ivdd
let power_mw = supply_ma*vsupply

* device limits, both dividers
let pair_vce_min_v = vecmin(v(oip) - v(xdut.itrack))
let pair_vce_max_v = vecmax(v(oip) - v(xdut.itrack))
let clock_vce_min_v = vecmin(v(xdut.itrack) - v(xdut.itail))
let clock_vce_max_v = vecmax(v(xdut.itrack) - v(xdut.itail))
let follower_vce_min_v = vecmin(v(vdd) - v(xdut.ckpf))
let follower_vce_max_v = vecmax(v(vdd) - v(xdut.ckpf))
let sink_vds_min_v = vecmin(v(xdut.itail))
let sink_vds_max_v = vecmax(v(xdut.itail))

print delay_i_rise_ps delay_i_fall_ps delay_q_rise_ps delay_q_fall_ps
print duty_i_pct duty_q_pct spacing_rise_ps spacing_fall_ps swing_i_mv swing_q_mv
print first_edge_ps first_edge_lag_ps ten_edges_error_ps
print zero_bias_first_edge_ps zero_bias_settle_ps zero_bias_ten_edges_error_ps
print supply_ma power_mw
print pair_vce_min_v pair_vce_max_v clock_vce_min_v clock_vce_max_v follower_vce_min_v follower_vce_max_v sink_vds_min_v sink_vds_max_v
.endc
