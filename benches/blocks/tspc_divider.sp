tspc_divider unit bench
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, one for each divider
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vdiv1 vddl1 0 {vddl}
vdiv2 vddl2 0 {vddl}
vdiv3 vddl3 0 {vddl}
vdivs vddls 0 {vddl}
vhalf half 0 {vddl/2}
vvss vss 0 0 $ divider ground, read back as a node

* 1.25 GHz clock, 50 ps edges through 100 ohm, and an inverter as the cml_to_cmos output
vsrc src 0 pulse(0 {vddl} 200p 50p 50p 350p 800p)
rsrc src gate 100
xdrivep clk1g25 gate vddl vddl sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdriven clk1g25 gate 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
cwirein clk1g25 0 10f $ estimate, route from the cml_to_cmos

* three dividers in a chain
xdiv1 clk1g25 clk625 clk625b vddl1 vss tspc_divider
xdiv2 clk625 clk_ser clk_serb vddl2 vss tspc_divider
xdiv3 clk_ser clk_word clk_wordb vddl3 vss tspc_divider

* eight tspc_mux2 clocks on clk625
cmux625 clk625 0 40f $ estimate, eight tspc_mux2 clock inputs with wiring

* 32 launch flip-flops on clk_ser, and sixteen tspc_mux2 clocks with wiring
.subckt launch_bank clk vddl
xflop0 out0 clk 0 vddl vddl 0 sg13g2_dfrbpq_1
xflop1 out1 clk 0 vddl vddl 0 sg13g2_dfrbpq_1
xflop2 out2 clk 0 vddl vddl 0 sg13g2_dfrbpq_1
xflop3 out3 clk 0 vddl vddl 0 sg13g2_dfrbpq_1
xflop4 out4 clk 0 vddl vddl 0 sg13g2_dfrbpq_1
xflop5 out5 clk 0 vddl vddl 0 sg13g2_dfrbpq_1
xflop6 out6 clk 0 vddl vddl 0 sg13g2_dfrbpq_1
xflop7 out7 clk 0 vddl vddl 0 sg13g2_dfrbpq_1
.ends launch_bank
xbank0 clk_ser vddl launch_bank
xbank1 clk_ser vddl launch_bank
xbank2 clk_ser vddl launch_bank
xbank3 clk_ser vddl launch_bank
cmuxser clk_ser 0 100f $ estimate, sixteen tspc_mux2 clock inputs with wiring

* comparator clock and word source on clk_word
cword clk_word 0 20f $ estimate, comparator clock and route

* complements, wiring only
cqb625 clk625b 0 20f $ estimate, route
cqbser clk_serb 0 20f $ estimate, route
cqbword clk_wordb 0 20f $ estimate, route

* start with the clock low, opposite to the chain, and the full 300 fF on q
vsrcs srcs 0 pulse({vddl} 0 200p 50p 50p 350p 800p)
rsrcs srcs gates 100
xdrivesp clks gates vddl vddl sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdrivesn clks gates 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
cwireins clks 0 10f $ estimate, route from the cml_to_cmos
xdivs clks qs qbs vddls vss tspc_divider
cloads qs 0 300f $ estimate, the whole clk_ser load
cqbs qbs 0 20f $ estimate, route

.control
tran 2p 32n
let th = v(half)[0]
let lo = 0.1*2*th
let hi = 0.9*2*th

* input clock
meas tran tin_low when v(clk1g25)=$&lo rise=1 td=16n
meas tran tin_high when v(clk1g25)=$&hi rise=1 td=$&tin_low
meas tran tin_top when v(clk1g25)=$&hi fall=1 td=16n
meas tran tin_bottom when v(clk1g25)=$&lo fall=1 td=$&tin_top
meas tran tinr when v(clk1g25)=$&th rise=1 td=16n
meas tran tinf when v(clk1g25)=$&th fall=1 td=$&tinr
let input_rise_ps = 1e12*(tin_high - tin_low)
let input_fall_ps = 1e12*(tin_bottom - tin_top)
let input_duty_pct = 100*(tinf - tinr)/800p
print input_rise_ps input_fall_ps input_duty_pct

* each stage in steady state, from 16 ns
let stage = 1
set clock = clk1g25
foreach out clk625 clk_ser clk_word
  let period = 800p*2^stage
  let clock_period = period/2
  meas tran tq_rise when v({$out})=$&th rise=1 td=16n
  meas tran tq_fall when v({$out})=$&th fall=1 td=$&tq_rise
  meas tran tclk_rise when v({$clock})=$&th rise=1 td=16n
  let delay_rise = 1e12*((tq_rise - tclk_rise) - clock_period*floor((tq_rise - tclk_rise)/clock_period))
  let delay_fall = 1e12*((tq_fall - tclk_rise) - clock_period*floor((tq_fall - tclk_rise)/clock_period))
  let duty = 100*(tq_fall - tq_rise)/period
  let tlook = tq_rise - period/4
  meas tran tqb_fall when v({$out}b)=$&th fall=1 td=$&tlook
  let tlook = tq_fall - period/4
  meas tran tqb_rise when v({$out}b)=$&th rise=1 td=$&tlook
  let skew_rise = 1e12*(tqb_fall - tq_rise)
  let skew_fall = 1e12*(tqb_rise - tq_fall)
  meas tran tlow_rise when v({$out})=$&lo rise=1 td=16n
  meas tran thigh_rise when v({$out})=$&hi rise=1 td=$&tlow_rise
  meas tran thigh_fall when v({$out})=$&hi fall=1 td=16n
  meas tran tlow_fall when v({$out})=$&lo fall=1 td=$&thigh_fall
  let edge_rise = 1e12*(thigh_rise - tlow_rise)
  let edge_fall = 1e12*(tlow_fall - thigh_fall)
  echo "{$out}_delay_rise_ps = $&delay_rise"
  echo "{$out}_delay_fall_ps = $&delay_fall"
  echo "{$out}_edge_rise_ps = $&edge_rise"
  echo "{$out}_edge_fall_ps = $&edge_fall"
  echo "{$out}_duty_pct = $&duty"
  echo "{$out}_skew_rise_ps = $&skew_rise"
  echo "{$out}_skew_fall_ps = $&skew_fall"
  set clock = $out
  let stage = stage + 1
end

* edges and skew into 300 fF
meas tran tlow_rise when v(qs)=$&lo rise=1 td=16n
meas tran thigh_rise when v(qs)=$&hi rise=1 td=$&tlow_rise
meas tran thigh_fall when v(qs)=$&hi fall=1 td=16n
meas tran tlow_fall when v(qs)=$&lo fall=1 td=$&thigh_fall
meas tran tq_rise when v(qs)=$&th rise=1 td=16n
meas tran tq_fall when v(qs)=$&th fall=1 td=16n
let tlook = tq_rise - 400p
meas tran tqb_fall when v(qbs)=$&th fall=1 td=$&tlook
let tlook = tq_fall - 400p
meas tran tqb_rise when v(qbs)=$&th rise=1 td=$&tlook
let full_load_edge_rise_ps = 1e12*(thigh_rise - tlow_rise)
let full_load_edge_fall_ps = 1e12*(tlow_fall - thigh_fall)
let full_load_skew_rise_ps = 1e12*(tqb_fall - tq_rise)
let full_load_skew_fall_ps = 1e12*(tqb_rise - tq_fall)
print full_load_edge_rise_ps full_load_edge_fall_ps full_load_skew_rise_ps full_load_skew_fall_ps

* division from the first clock edge, chain and opposite start
meas tran tclk1 when v(clk1g25)=$&th rise=1
meas tran tclks when v(clks)=$&th rise=1
meas tran tstart1 when v(clk625)=$&th cross=1
meas tran tstarts when v(qs)=$&th cross=1
meas tran tfirst1 when v(clk625)=$&th rise=1
meas tran tstop1 when v(clk625)=$&th rise=11
meas tran tfirst2 when v(clk_ser)=$&th rise=1
meas tran tstop2 when v(clk_ser)=$&th rise=6
meas tran tfirst3 when v(clk_word)=$&th rise=1
meas tran tstop3 when v(clk_word)=$&th rise=4
meas tran tfirsts when v(qs)=$&th rise=1
meas tran tstops when v(qs)=$&th rise=11
let errors = vector(4)
let errors[0] = abs(tstop1 - tfirst1 - 10*1.6n)
let errors[1] = abs(tstop2 - tfirst2 - 5*3.2n)
let errors[2] = abs(tstop3 - tfirst3 - 3*6.4n)
let errors[3] = abs(tstops - tfirsts - 10*1.6n)
let start_period_error_ps = 1e12*vecmax(errors)
let first_edge_lag_ps = 1e12*(tstart1 - tclk1)
let first_edge_lag_opposite_ps = 1e12*(tstarts - tclks)
print first_edge_lag_ps first_edge_lag_opposite_ps start_period_error_ps

* supply currents over two clk_word periods
meas tran idiv1 avg i(vdiv1) from=16n to=28.8n
meas tran idiv2 avg i(vdiv2) from=16n to=28.8n
meas tran idiv3 avg i(vdiv3) from=16n to=28.8n
let clk625_current_ua = -1e6*idiv1
let clk_ser_current_ua = -1e6*idiv2
let clk_word_current_ua = -1e6*idiv3
let total_current_ua = clk625_current_ua + clk_ser_current_ua + clk_word_current_ua
let clk625_power_mw = 1e-3*clk625_current_ua*v(vddl)[0]
print clk625_current_ua clk_ser_current_ua clk_word_current_ua total_current_ua clk625_power_mw

* largest voltage across any two terminals of one device
set names = ( xdiv1 xdiv2 xdiv3 xdivs )
set clocks = ( clk1g25 clk625 clk_ser clks )
set outs = ( clk625 clk_ser clk_word qs )
set outbs = ( clk625b clk_serb clk_wordb qbs )
set supplies = ( vddl1 vddl2 vddl3 vddls )
let lv_peak = 0
foreach k 1 2 3 4
  set inst = $names[$k]
  set clk = $clocks[$k]
  set q = $outs[$k]
  set qb = $outbs[$k]
  set supply = $supplies[$k]
  set first = ( {$inst}.tracktop {$inst}.tracktop $clk {$inst}.track {$inst}.track {$inst}.track )
  set first = ( $first {$inst}.state {$inst}.state {$inst}.track {$inst}.state {$inst}.charge )
  set first = ( $first {$inst}.charge {$inst}.charge {$inst}.charge {$inst}.charge {$inst}.track )
  set first = ( $first {$inst}.chargefoot {$inst}.chargefoot $clk {$inst}.charge {$inst}.state )
  set first = ( $first {$inst}.state $clk {$inst}.statefoot {$inst}.statefoot {$inst}.state )
  set first = ( $first {$inst}.drive1 {$inst}.drive1 {$inst}.drive2 {$inst}.drive2 {$inst}.drive2 )
  set first = ( $first $q $q $q $qb $qb $qb )
  set second = ( $clk $supply $supply {$inst}.state {$inst}.tracktop $supply {$inst}.tracktop )
  set second = ( $second $supply vss vss $clk $supply {$inst}.track {$inst}.chargefoot vss )
  set second = ( $second {$inst}.chargefoot vss $clk vss {$inst}.state $clk {$inst}.statefoot )
  set second = ( $second {$inst}.statefoot vss {$inst}.charge {$inst}.drive1 $supply vss )
  set second = ( $second {$inst}.drive1 $supply vss {$inst}.drive2 $supply vss {$inst}.drive1 )
  set second = ( $second $supply vss )
  foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37
    let lv_peak = max(lv_peak, vecmax(abs(v($first[$n]) - v($second[$n]))))
  end
end
print lv_peak
.endc
