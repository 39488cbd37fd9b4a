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

* 1.25 GHz clock, 50 ps edges through 100 ohm, and an inverter as the cml_to_cmos output
vsrc src 0 pulse(0 {vddl} 200p 50p 50p 350p 800p)
rsrc src gate 100
xdrivep clk1g25 gate vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdriven clk1g25 gate 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwirein clk1g25 0 10f $ estimate, route from the cml_to_cmos

* three dividers in a chain
xdiv1 clk1g25 clk625 clk625b vddl1 0 tspc_divider
xdiv2 clk625 clk_ser clk_serb vddl2 0 tspc_divider
xdiv3 clk_ser clk_word clk_wordb vddl3 0 tspc_divider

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

* start with the clock low, opposite to the chain
vsrcs srcs 0 pulse({vddl} 0 200p 50p 50p 350p 800p)
rsrcs srcs gates 100
xdrivesp clks gates vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrivesn clks gates 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwireins clks 0 10f $ estimate, route from the cml_to_cmos
xdivs clks qs qbs vddls 0 tspc_divider
cmuxs qs 0 40f $ estimate, eight tspc_mux2 clock inputs with wiring
cqbs qbs 0 20f $ estimate, route

.control
tran 1p 32n
let th = v(half)[0]
let lo = 0.1*2*th
let hi = 0.9*2*th

* input clock
meas tran tin_rise trig v(clk1g25) val=$&lo rise=1 td=16n targ v(clk1g25) val=$&hi rise=1 td=16n
meas tran tin_fall trig v(clk1g25) val=$&hi fall=1 td=16n targ v(clk1g25) val=$&lo fall=1 td=16n
meas tran tinr when v(clk1g25)=$&th rise=1 td=16n
meas tran tinf when v(clk1g25)=$&th fall=1 td=$&tinr
let input_rise_ps = 1e12*tin_rise
let input_fall_ps = 1e12*tin_fall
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
  meas tran edge_rise trig v({$out}) val=$&lo rise=1 td=16n targ v({$out}) val=$&hi rise=1 td=16n
  meas tran edge_fall trig v({$out}) val=$&hi fall=1 td=16n targ v({$out}) val=$&lo fall=1 td=16n
  let edge_rise = 1e12*edge_rise
  let edge_fall = 1e12*edge_fall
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

* division from the first edge, chain and opposite start
meas tran tstart1 when v(clk625)=$&th rise=1
meas tran tstop1 when v(clk625)=$&th rise=11
meas tran tstart2 when v(clk_ser)=$&th rise=1
meas tran tstop2 when v(clk_ser)=$&th rise=6
meas tran tstart3 when v(clk_word)=$&th rise=1
meas tran tstop3 when v(clk_word)=$&th rise=4
meas tran tstarts when v(qs)=$&th rise=1
meas tran tstops when v(qs)=$&th rise=11
let errors = vector(4)
let errors[0] = abs(tstop1 - tstart1 - 10*1.6n)
let errors[1] = abs(tstop2 - tstart2 - 5*3.2n)
let errors[2] = abs(tstop3 - tstart3 - 3*6.4n)
let errors[3] = abs(tstops - tstarts - 10*1.6n)
let start_period_error_ps = 1e12*vecmax(errors)
let first_edge_ps = 1e12*tstart1
let first_edge_opposite_ps = 1e12*tstarts
print first_edge_ps first_edge_opposite_ps start_period_error_ps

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

* largest voltage between any two nodes of each divider, gnd included
set names = ( xdiv1 xdiv2 xdiv3 xdivs )
set clocks = ( clk1g25 clk625 clk_ser clks )
set outs = ( clk625 clk_ser clk_word qs )
set outbs = ( clk625b clk_serb clk_wordb qbs )
set supplies = ( vddl1 vddl2 vddl3 vddls )
let lv_peak = 0
foreach k 1 2 3 4
  set nodes = ( $supplies[$k] $clocks[$k] $outs[$k] $outbs[$k] )
  foreach inner tracktop track charge chargefoot state statefoot drive1 drive2
    set nodes = ( $nodes $names[$k].$inner )
  end
  foreach a $nodes
    let lv_peak = max(lv_peak, vecmax(abs(v($a))))
    foreach b $nodes
      let lv_peak = max(lv_peak, vecmax(abs(v($a) - v($b))))
    end
  end
end
print lv_peak
.endc
