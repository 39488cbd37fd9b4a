cml_divider unit bench
vvdd vdd 0 {vdd}
vvddz vddz 0 {vdd}

* divider with two cml_mux2 clock inputs and the cml_to_cmos on oi, two cml_mux2 on oq
.subckt loaded_divider ckp ckn bias vdd
xdut ckp ckn oip oin oqp oqn bias vdd 0 cml_divider
clip oip 0 75f
clin oin 0 75f
clqp oqp 0 50f
clqn oqn 0 50f
.ends loaded_divider

* tail bias, one unit sink fed from an ideal reference
vaux aux 0 {vdd}
iref aux bias 100u
xmref bias bias 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* same bias from zero at 1 ns, ten units so that the gate rises in about 0.2 ns
iref_z aux biasz pwl(0 0 1n 0 1.02n 1m)
xmref_z biasz biasz 0 0 sg13_lv_nmos w=4u l=0.5u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* 2.5 GHz clock through 50 ohm, rising crossings at 100 ps + k 400 ps
vckp sckp 0 pulse({vdd-0.3} {vdd} 87.5p 25p 25p 175p 400p)
vckn sckn 0 pulse({vdd} {vdd-0.3} 87.5p 25p 25p 175p 400p)
rckp sckp ckp 50
rckn sckn ckn 50
rckpz sckp ckpz 50
rcknz sckn cknz 50

* started from the operating point, and from zero bias
xa ckp ckn bias vdd loaded_divider
xz ckpz cknz biasz vddz loaded_divider

.control
save all @q.xa.xdut.xqfp.qnpn13g2[ic] @q.xa.xdut.xqfn.qnpn13g2[ic] @q.xa.xdut.xqitp.qnpn13g2[ic] @q.xa.xdut.xqitn.qnpn13g2[ic] @q.xa.xdut.xqikp.qnpn13g2[ic] @q.xa.xdut.xqikn.qnpn13g2[ic] @q.xa.xdut.xqihp.qnpn13g2[ic] @q.xa.xdut.xqihn.qnpn13g2[ic] @q.xa.xdut.xqict.qnpn13g2[ic] @q.xa.xdut.xqich.qnpn13g2[ic] @q.xa.xdut.xqqtp.qnpn13g2[ic] @q.xa.xdut.xqqtn.qnpn13g2[ic] @q.xa.xdut.xqqkp.qnpn13g2[ic] @q.xa.xdut.xqqkn.qnpn13g2[ic] @q.xa.xdut.xqqhp.qnpn13g2[ic] @q.xa.xdut.xqqhn.qnpn13g2[ic] @q.xa.xdut.xqqct.qnpn13g2[ic] @q.xa.xdut.xqqch.qnpn13g2[ic]
tran 0.5p 10n 0 1p
let vc = v(ckp) - v(ckn)
let vi = v(xa.oip) - v(xa.oin)
let vq = v(xa.oqp) - v(xa.oqn)
let vcz = v(ckpz) - v(cknz)
let viz = v(xz.oip) - v(xz.oin)

* clock edges at the ports, steady state
meas tran tcr when vc=0 rise=1 td=8050p
meas tran tcf when vc=0 fall=1 td=8050p
meas tran tcrz when vcz=0 rise=1 td=8050p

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
meas tran high_i max v(xa.oip) from=8n to=10n
meas tran low_i min v(xa.oip) from=8n to=10n
meas tran high_q max v(xa.oqp) from=8n to=10n
meas tran low_q min v(xa.oqp) from=8n to=10n
let swing_i_mv = 1e3*(high_i - low_i)
let swing_q_mv = 1e3*(high_q - low_q)
let high_drop_mv = 1e3*(v(vdd)[0] - min(high_i, high_q))
let low_drop_mv = 1e3*(v(vdd)[0] - min(low_i, low_q))

* first valid level, half the swing, and the first edge after it
meas tran tpos when vi=0.15 cross=1
meas tran tneg when vi=-0.15 cross=1
let tlook = min(tpos, tneg)
meas tran tfirst when vi=0 cross=1 td=$&tlook
meas tran televenth when vi=0 cross=11 td=$&tlook
let first_level_ps = 1e12*tlook
let first_edge_ps = 1e12*tfirst
let first_edge_lag_ps = 1e12*(tfirst - tcr) - 400*floor(1e12*(tfirst - tcr)/400)
let ten_edges_error_ps = 1e12*(televenth - tfirst) - 4000

* same from the zero-bias start, timed from the bias step
meas tran tposz when viz=0.15 cross=1
meas tran tnegz when viz=-0.15 cross=1
let tlookz = min(tposz, tnegz)
meas tran tfirstz when viz=0 cross=1 td=$&tlookz
meas tran televenthz when viz=0 cross=11 td=$&tlookz
let bias90 = 0.9*v(bias)[0]
meas tran tbiasz when v(biasz)=$&bias90 rise=1
let zero_bias_first_level_ps = 1e12*tlookz - 1000
let zero_bias_first_edge_ps = 1e12*tfirstz - 1000
let zero_bias_first_edge_lag_ps = 1e12*(tfirstz - tcrz) - 400*floor(1e12*(tfirstz - tcrz)/400)
let zero_bias_ten_edges_error_ps = 1e12*(televenthz - tfirstz) - 4000
let bias_rise_ps = 1e12*tbiasz - 1000

* supply, first divider only
meas tran ivdd avg i(vvdd) from=8n to=10n
meas tran vsupply avg v(vdd) from=8n to=10n
let supply_ma = -1e3*ivdd
let power_mw = supply_ma*vsupply

* device limits over the whole run, both dividers
let pair_vce_min_v = 9
let pair_vce_max_v = -9
let clock_vce_min_v = 9
let clock_vce_max_v = -9
let follower_vce_min_v = 9
let follower_vce_max_v = -9
let sink_vds_min_v = 9
let sink_vds_max_v = -9
foreach d xa xz
  foreach pair track keep hold
    foreach out oip oin
      let vce = v({$d}.{$out}) - v({$d}.xdut.i{$pair})
      let pair_vce_min_v = min(pair_vce_min_v, vecmin(vce))
      let pair_vce_max_v = max(pair_vce_max_v, vecmax(vce))
    end
    foreach out oqp oqn
      let vce = v({$d}.{$out}) - v({$d}.xdut.q{$pair})
      let pair_vce_min_v = min(pair_vce_min_v, vecmin(vce))
      let pair_vce_max_v = max(pair_vce_max_v, vecmax(vce))
    end
  end
  foreach latch i q
    foreach pair track hold
      let vce = v({$d}.xdut.{$latch}{$pair}) - v({$d}.xdut.{$latch}tail)
      let clock_vce_min_v = min(clock_vce_min_v, vecmin(vce))
      let clock_vce_max_v = max(clock_vce_max_v, vecmax(vce))
    end
    let sink_vds_min_v = min(sink_vds_min_v, vecmin(v({$d}.xdut.{$latch}tail)))
    let sink_vds_max_v = max(sink_vds_max_v, vecmax(v({$d}.xdut.{$latch}tail)))
  end
  foreach node ckpf cknf
    let vce = v(vdd) - v({$d}.xdut.{$node})
    let follower_vce_min_v = min(follower_vce_min_v, vecmin(vce))
    let follower_vce_max_v = max(follower_vce_max_v, vecmax(vce))
  end
end

* peak collector current, first divider
let peak_ma = 0
foreach device xqfp xqfn xqitp xqitn xqikp xqikn xqihp xqihn xqict xqich xqqtp xqqtn xqqkp xqqkn xqqhp xqqhn xqqct xqqch
  let peak_ma = max(peak_ma, 1e3*vecmax(abs(@q.xa.xdut.{$device}.qnpn13g2[ic])))
end

print delay_i_rise_ps delay_i_fall_ps delay_q_rise_ps delay_q_fall_ps
print duty_i_pct duty_q_pct spacing_rise_ps spacing_fall_ps
print swing_i_mv swing_q_mv high_drop_mv low_drop_mv
print first_level_ps first_edge_ps first_edge_lag_ps ten_edges_error_ps
print zero_bias_first_level_ps zero_bias_first_edge_ps zero_bias_first_edge_lag_ps zero_bias_ten_edges_error_ps bias_rise_ps
print supply_ma power_mw peak_ma
print pair_vce_min_v pair_vce_max_v clock_vce_min_v clock_vce_max_v follower_vce_min_v follower_vce_max_v sink_vds_min_v sink_vds_max_v
.endc
