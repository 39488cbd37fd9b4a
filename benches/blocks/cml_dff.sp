cml_dff unit bench
.param vhi={vdd} vlo={vdd-0.3} shift=0

* supplies and bias
vvdd vdd 0 {vdd}
vload vl 0 {vdd}
ibias 0 bias 100u
xbias bias bias 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* 2.5 GHz clock through 50 ohm
vckp sckp 0 pulse({vlo} {vhi} {587.5p+shift} 25p 25p 175p 400p)
vckn sckn 0 pulse({vhi} {vlo} {587.5p+shift} 25p 25p 175p 400p)
rckp sckp ckp 50
rckn sckn ckn 50

* 2.5 Gb/s data through 50 ohm, 40 bits of prbs7
vdp sdp 0 pwl(0 {vlo} 787.5p {vlo} 812.5p {vhi} 1187.5p {vhi} 1212.5p {vlo} 1587.5p {vlo}
+ 1612.5p {vhi} 2387.5p {vhi} 2412.5p {vlo} 3187.5p {vlo} 3212.5p {vhi}
+ 4387.5p {vhi} 4412.5p {vlo} 4787.5p {vlo} 4812.5p {vhi} 5187.5p {vhi}
+ 5212.5p {vlo} 5587.5p {vlo} 5612.5p {vhi} 5987.5p {vhi} 6012.5p {vlo}
+ 6787.5p {vlo} 6812.5p {vhi} 8787.5p {vhi} 8812.5p {vlo} 9187.5p {vlo}
+ 9212.5p {vhi} 9587.5p {vhi} 9612.5p {vlo} 11187.5p {vlo} 11212.5p {vhi}
+ 12387.5p {vhi} 12412.5p {vlo} 13587.5p {vlo} 13612.5p {vhi} 13987.5p {vhi}
+ 14012.5p {vlo} 14787.5p {vlo} 14812.5p {vhi} 15187.5p {vhi} 15212.5p {vlo}
+ 15987.5p {vlo} 16012.5p {vhi})
vdn sdn 0 pwl(0 {vhi} 787.5p {vhi} 812.5p {vlo} 1187.5p {vlo} 1212.5p {vhi} 1587.5p {vhi}
+ 1612.5p {vlo} 2387.5p {vlo} 2412.5p {vhi} 3187.5p {vhi} 3212.5p {vlo}
+ 4387.5p {vlo} 4412.5p {vhi} 4787.5p {vhi} 4812.5p {vlo} 5187.5p {vlo}
+ 5212.5p {vhi} 5587.5p {vhi} 5612.5p {vlo} 5987.5p {vlo} 6012.5p {vhi}
+ 6787.5p {vhi} 6812.5p {vlo} 8787.5p {vlo} 8812.5p {vhi} 9187.5p {vhi}
+ 9212.5p {vlo} 9587.5p {vlo} 9612.5p {vhi} 11187.5p {vhi} 11212.5p {vlo}
+ 12387.5p {vlo} 12412.5p {vhi} 13587.5p {vhi} 13612.5p {vlo} 13987.5p {vlo}
+ 14012.5p {vhi} 14787.5p {vhi} 14812.5p {vlo} 15187.5p {vlo} 15212.5p {vhi}
+ 15987.5p {vhi} 16012.5p {vlo})
rdp sdp dp 50
rdn sdn dn 50

* the 30 fF output route estimate sits in the cell
xdut dp dn ckp ckn qp qn bias vdd 0 cml_dff

* three quarter-rate mux data inputs, each an npn13G2 pair with its input route
xql1p cl1p qp el1 0 npn13G2 Nx=2
xql1n cl1n qn el1 0 npn13G2 Nx=2
xql2p cl2p qp el2 0 npn13G2 Nx=2
xql2n cl2n qn el2 0 npn13G2 Nx=2
xql3p cl3p qp el3 0 npn13G2 Nx=2
xql3n cl3n qn el3 0 npn13G2 Nx=2
rl1p vl cl1p 200
rl1n vl cl1n 200
rl2p vl cl2p 200
rl2n vl cl2n 200
rl3p vl cl3p 200
rl3n vl cl3n 200
il1 el1 0 1.5m
il2 el2 0 1.5m
il3 el3 0 1.5m
* input routes, estimate
cl1p qp 0 12f
cl1n qn 0 12f
cl2p qp 0 12f
cl2n qn 0 12f
cl3p qp 0 12f
cl3n qn 0 12f

.control
setplot const
compose pattern values 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1
let period = 400p
let first = 600p
let settle = 80p
let late = 390p
let pushout = 1.1
let step = 2p
let skew = 0
let clock_lag = 0
let deadline = 0
let wrong = 0
let checked = 0
let delays = 0
let worst = 0
let edges = 0
let swing = 0
let supply = 0
let power = 0
let vce_min = 10
let vce_max = 0
let sink_min = 10
let sink_max = 0
let setup = 0
let hold = 0
let setup_found = 0
let hold_found = 0
let setup_open = 1
let hold_open = 1
set collectors = ( vdd vdd xdut.mn xdut.mp xdut.mn xdut.mp xdut.md xdut.mh xdut.sn xdut.sp xdut.sn xdut.sp xdut.ld xdut.lh qn qp )
set emitters = ( xdut.ckpf xdut.cknf xdut.md xdut.md xdut.mh xdut.mh xdut.mt xdut.mt xdut.ld xdut.ld xdut.lh xdut.lh xdut.lt xdut.lt xdut.oe xdut.oe )
set sinks = ( xdut.mt xdut.lt xdut.od )

* pattern at the centre of the data window and 125 ps from either end of it
* a bit is wrong unless q shows half its swing with the right sign 80 ps and 390 ps after the edge
foreach offset 0 -75p 75p
  alterparam shift=$offset
  reset
  tran 0.5p 16.8n 0 1p
  let qdiff = v(qp)-v(qn)
  let ckdiff = v(ckp)-v(ckn)
  let ddiff = v(dp)-v(dn)
  let n = 1
  repeat 39
    let tedge = first + n*period + $offset
    let expect = 2*pattern[$&n] - 1
    let tsample = tedge + settle
    let settled = 0
    meas tran settled find qdiff at=$&tsample > /dev/null
    let tsample = tedge + late
    let held = 0
    meas tran held find qdiff at=$&tsample > /dev/null
    if settled*expect < 0.15
      let wrong = wrong + 1
    else
      if held*expect < 0.15
        let wrong = wrong + 1
      end
    end
    let checked = checked + 1
    let previous = n - 1
    if $offset = 0
      let swing = swing + abs(held)
      if pattern[$&n] <> pattern[$&previous]
        let tfrom = tedge - 50p
        let tclock = 0
        meas tran tclock when ckdiff=0 rise=1 td=$&tfrom > /dev/null
        let toutput = 0
        meas tran toutput when qdiff=0 cross=1 td=$&tclock > /dev/null
        let delays = delays + toutput - tclock
        if toutput - tclock > worst
          let worst = toutput - tclock
        end
        let tfrom = tedge - 250p
        let tdata = 0
        meas tran tdata when ddiff=0 cross=1 td=$&tfrom > /dev/null
        let skew = skew + (tclock - tedge) - (tdata - tedge + 200p)
        let clock_lag = clock_lag + tclock - tedge
        let edges = edges + 1
      end
    end
    let n = n + 1
  end

  * vce of every npn13G2 in the cell
  let k = 1
  repeat 16
    set collector = $collectors[$&k]
    set emitter = $emitters[$&k]
    let vce = v($collector) - v($emitter)
    if vecmin(vce) < vce_min
      let vce_min = vecmin(vce)
    end
    if vecmax(vce) > vce_max
      let vce_max = vecmax(vce)
    end
    let k = k + 1
  end
  * sink drains
  let k = 1
  repeat 3
    set node = $sinks[$&k]
    if vecmin(v($node)) < sink_min
      let sink_min = vecmin(v($node))
    end
    if vecmax(v($node)) > sink_max
      let sink_max = vecmax(v($node))
    end
    let k = k + 1
  end
  if $offset = 0
    let current = 0
    meas tran current avg i(vvdd) from=1n to=16.4n > /dev/null
    let supply = -current
    let power = supply*mean(v(vdd))
  end
  destroy $curplot
end
let skew = skew/edges
let clock_lag = clock_lag/edges
let deadline = clock_lag + pushout*delays/edges

* setup sweep, clock edge at the start of each bit plus s
* a bit also fails when q crosses later than 1.1 times the nominal clock-to-q
let s = 30p
repeat 21
  let value = s - 200p
  alterparam shift=$&value
  reset
  tran 0.5p 5.7n 0 1p
  let qdiff = v(qp)-v(qn)
  let n = 1
  let failed = 0
  repeat 11
    let tedge = first + n*period + value
    let expect = 2*pattern[$&n] - 1
    let tsample = tedge + deadline
    let early = 0
    meas tran early find qdiff at=$&tsample > /dev/null
    let tsample = tedge + settle
    let settled = 0
    meas tran settled find qdiff at=$&tsample > /dev/null
    let tsample = tedge + late
    let held = 0
    meas tran held find qdiff at=$&tsample > /dev/null
    if early*expect <= 0
      let failed = failed + 1
    else
      if settled*expect < 0.15
        let failed = failed + 1
      else
        if held*expect < 0.15
          let failed = failed + 1
        end
      end
    end
    let n = n + 1
  end
  if setup_open > 0
    if failed = 0
      let setup = s
      let setup_found = 1
    else
      let setup_open = 0
    end
  end
  echo setup sweep at $&s s: $&failed failed bits
  destroy $curplot
  let s = s - step
end

* hold sweep, clock edge at the end of each bit minus h
let h = 30p
repeat 21
  let value = 200p - h
  alterparam shift=$&value
  reset
  tran 0.5p 5.7n 0 1p
  let qdiff = v(qp)-v(qn)
  let n = 1
  let failed = 0
  repeat 11
    let tedge = first + n*period + value
    let expect = 2*pattern[$&n] - 1
    let tsample = tedge + deadline
    let early = 0
    meas tran early find qdiff at=$&tsample > /dev/null
    let tsample = tedge + settle
    let settled = 0
    meas tran settled find qdiff at=$&tsample > /dev/null
    let tsample = tedge + late
    let held = 0
    meas tran held find qdiff at=$&tsample > /dev/null
    if early*expect <= 0
      let failed = failed + 1
    else
      if settled*expect < 0.15
        let failed = failed + 1
      else
        if held*expect < 0.15
          let failed = failed + 1
        end
      end
    end
    let n = n + 1
  end
  if hold_open > 0
    if failed = 0
      let hold = h
      let hold_found = 1
    else
      let hold_open = 0
    end
  end
  echo hold sweep at $&h s: $&failed failed bits
  destroy $curplot
  let h = h - step
end

let checked_bits = checked
let wrong_bits = wrong
let clock_to_q_ps = delays/edges*1e12
let clock_to_q_max_ps = worst*1e12
let swing_mv = swing/39*1e3
let supply_ma = supply*1e3
let power_mw = power*1e3
let vce_min_mv = vce_min*1e3
let vce_max_mv = vce_max*1e3
let sink_min_mv = sink_min*1e3
let sink_max_mv = sink_max*1e3
print checked_bits wrong_bits clock_to_q_ps clock_to_q_max_ps swing_mv supply_ma power_mw
print vce_min_mv vce_max_mv sink_min_mv sink_max_mv
* setup and hold refer to the pins, so the clock-to-data skew from source to pin is taken out
if setup_found*(1 - setup_open) = 1
  if hold_found*(1 - hold_open) = 1
    let setup_ps = (setup + skew)*1e12
    let hold_ps = (hold - skew)*1e12
    let window_ps = setup_ps + hold_ps
    print setup_ps hold_ps window_ps
  else
    echo hold sweep did not bracket the failing edge
  end
else
  echo setup sweep did not bracket the failing edge
end
.endc
