tap bias unit bench
.param itot=240u
.param cpre0=0 cpre1=0 cpre2=0 cpost0=0 cpost1=0 cpost2=0 cpost3=0
.param tpre0=0 tpre1=0 tpre2=0 tpost0=0 tpost1=0 tpost2=0 tpost3=0
.param shiftpre=0 shiftmain=0 shiftpost=0

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

xdut in pre0 pre1 pre2 post0 post1 post2 post3 outpre outmain outpost vdd vddl 0 tap_bias

* modulation dac
iin in 0 {itot}

* codes from 1 kohm cmos drivers, each from its c value to its t value at 20 ns and back at 60 ns
vpre0 pre0_drive 0 pulse({cpre0*vddl} {tpre0*vddl} 20n 50p 50p 40n 200n)
vpre1 pre1_drive 0 pulse({cpre1*vddl} {tpre1*vddl} 20n 50p 50p 40n 200n)
vpre2 pre2_drive 0 pulse({cpre2*vddl} {tpre2*vddl} 20n 50p 50p 40n 200n)
vpost0 post0_drive 0 pulse({cpost0*vddl} {tpost0*vddl} 20n 50p 50p 40n 200n)
vpost1 post1_drive 0 pulse({cpost1*vddl} {tpost1*vddl} 20n 50p 50p 40n 200n)
vpost2 post2_drive 0 pulse({cpost2*vddl} {tpost2*vddl} 20n 50p 50p 40n 200n)
vpost3 post3_drive 0 pulse({cpost3*vddl} {tpost3*vddl} 20n 50p 50p 40n 200n)
rpre0 pre0_drive pre0 1k
rpre1 pre1_drive pre1 1k
rpre2 pre2_drive pre2 1k
rpost0 post0_drive post0 1k
rpost1 post1_drive post1 1k
rpost2 post2_drive post2 1k
rpost3 post3_drive post3 1k

* output stage references: a cascode diode over a degenerated reference, two vbe and about 0.1 V
* of degeneration at full scale, with a series source to lift each pin
vsensepre outpre pre_lift 0
vsensemain outmain main_lift 0
vsensepost outpost post_lift 0
vliftpre pre_lift pre_top {shiftpre}
vliftmain main_lift main_top {shiftmain}
vliftpost post_lift post_top {shiftpost}
xqsstackpre pre_top pre_top pre_diode 0 npn13G2 Nx=1
xqsstackmain main_top main_top main_diode 0 npn13G2 Nx=1
xqsstackpost post_top post_top post_diode 0 npn13G2 Nx=1
xqsloadpre pre_diode pre_diode pre_degen 0 npn13G2 Nx=1
xqsloadmain main_diode main_diode main_degen 0 npn13G2 Nx=1
xqsloadpost post_diode post_diode post_degen 0 npn13G2 Nx=1
xrloadpre pre_degen 0 0 rppd w=2u l=20u
xrloadmain main_degen 0 0 rppd w=2u l=4.4u
xrloadpost post_degen 0 0 rppd w=2u l=9.5u

.control
set noaskquit
define larger(a, b) (a + b + abs(a - b)) / 2
set worst = 0

* split at three input currents
foreach code 110 0 715 700 15 305
  let npre = floor($code / 100)
  let npost = $code % 100
  let bit = npre % 2
  alterparam cpre0 = $&bit
  let bit = floor(npre / 2) % 2
  alterparam cpre1 = $&bit
  let bit = floor(npre / 4) % 2
  alterparam cpre2 = $&bit
  let bit = npost % 2
  alterparam cpost0 = $&bit
  let bit = floor(npost / 2) % 2
  alterparam cpost1 = $&bit
  let bit = floor(npost / 4) % 2
  alterparam cpost2 = $&bit
  let bit = floor(npost / 8) % 2
  alterparam cpost3 = $&bit
  foreach microamps 240 167 30
    let current = $microamps * 1e-6
    alterparam itot = $&current
    reset
    op
    let ipre = i(vsensepre)
    let imain = i(vsensemain)
    let ipost = i(vsensepost)
    let ideal_pre = current * npre / 32
    let ideal_main = current * (32 - npre - npost) / 32
    let ideal_post = current * npost / 32
    let error_pre = 100 * (ipre - ideal_pre) / (ideal_pre + (npre eq 0) * current)
    let error_main = 100 * (imain - ideal_main) / ideal_main
    let error_post = 100 * (ipost - ideal_post) / (ideal_post + (npost eq 0) * current)
    let total = 100 * (ipre + imain + ipost - current) / current
    let overhead = -i(vvdd) - current - ipre - imain - ipost - i(vvddl)
    let ipre_ua = ipre * 1e6
    let imain_ua = imain * 1e6
    let ipost_ua = ipost * 1e6
    let overhead_ua = overhead * 1e6
    set np = "$&npre"
    set nq = "$&npost"
    set case = "pre{$np}_post{$nq}_at{$microamps}"
    echo "{$case}_pre_ua = $&ipre_ua"
    echo "{$case}_main_ua = $&imain_ua"
    echo "{$case}_post_ua = $&ipost_ua"
    echo "{$case}_pre_error_pct = $&error_pre"
    echo "{$case}_main_error_pct = $&error_main"
    echo "{$case}_post_error_pct = $&error_post"
    echo "{$case}_total_error_pct = $&total"
    echo "{$case}_extra_supply_ua = $&overhead_ua"
    let pin = v(outpre)
    echo "{$case}_pre_pin_v = $&pin"
    let pin = v(outmain)
    echo "{$case}_main_pin_v = $&pin"
    let pin = v(outpost)
    echo "{$case}_post_pin_v = $&pin"
    let worst = larger($worst, larger(abs(error_pre), larger(abs(error_main), abs(error_post))))
    set worst = "$&worst"
  end
end
echo "worst_share_error_pct = $worst"

* pins lifted by 0.15 V, pre 1 and post 10 at 240 uA
alterparam itot = 240u
alterparam cpre0 = 1
alterparam cpre1 = 0
alterparam cpre2 = 0
alterparam cpost0 = 0
alterparam cpost1 = 1
alterparam cpost2 = 0
alterparam cpost3 = 1
reset
op
let base = i(vsensepre)
set base_pre = "$&base"
let base = i(vsensemain)
set base_main = "$&base"
let base = i(vsensepost)
set base_post = "$&base"
alterparam shiftpre = 0.15
reset
op
let lift_pre = 100 * (i(vsensepre) / $base_pre - 1)
let pin_pre = v(outpre)
echo "lift_pre_change_pct = $&lift_pre"
echo "lift_pre_pin_v = $&pin_pre"
alterparam shiftpre = 0
alterparam shiftmain = 0.15
reset
op
let lift_main = 100 * (i(vsensemain) / $base_main - 1)
let pin_main = v(outmain)
echo "lift_main_change_pct = $&lift_main"
echo "lift_main_pin_v = $&pin_main"
alterparam shiftmain = 0
alterparam shiftpost = 0.15
reset
op
let lift_post = 100 * (i(vsensepost) / $base_post - 1)
let pin_post = v(outpost)
echo "lift_post_change_pct = $&lift_post"
echo "lift_post_pin_v = $&pin_post"
alterparam shiftpost = 0

* code step from pre 3 and post 5 to pre 1 and post 10 and back, at 240 uA
alterparam cpre1 = 1
alterparam cpost0 = 1
alterparam cpost1 = 0
alterparam cpost2 = 1
alterparam cpost3 = 0
alterparam tpre0 = 1
alterparam tpost1 = 1
alterparam tpost3 = 1
reset
tran 20p 100n 0 20p
let ipre = i(vsensepre)
let ipost = i(vsensepost)
let imain = i(vsensemain)
meas tran in_base avg v(in) from=15n to=19.9n
meas tran in_max max v(in) from=19.9n to=100n
meas tran in_min min v(in) from=19.9n to=100n
meas tran pre_final avg ipre from=55n to=59.9n
meas tran post_final avg ipost from=55n to=59.9n
meas tran main_high avg imain from=15n to=19.9n
meas tran main_back avg imain from=95n to=99.9n
let window = (time gt 20n) and (time lt 60n)
let pre_wrong = abs(ipre - pre_final) gt 0.01 * pre_final
let post_wrong = abs(ipost - post_final) gt 0.01 * post_final
let pre_settle = (vecmax(time * pre_wrong * window) - 20n) * 1e12
let post_settle = (vecmax(time * post_wrong * window) - 20n) * 1e12
let back = (time gt 60n)
let main_wrong = abs(imain - main_back) gt 0.01 * main_back
let main_settle = (vecmax(time * main_wrong * back) - 60n) * 1e12
let in_rise = (in_max - in_base) * 1e3
let in_fall = (in_base - in_min) * 1e3
let main_return = 100 * (main_back - main_high) / main_high
echo "step_pre_settle_ps = $&pre_settle"
echo "step_post_settle_ps = $&post_settle"
echo "step_main_settle_ps = $&main_settle"
echo "step_in_rise_mv = $&in_rise"
echo "step_in_fall_mv = $&in_fall"
echo "step_main_return_pct = $&main_return"
let overshoot = 0
foreach bit pre0 pre1 pre2 post0 post1 post2 post3
  let overshoot = larger(overshoot, vecmax(v($bit) - v(vddl)))
  let overshoot = larger(overshoot, vecmax(-v($bit)))
end
let overshoot_mv = overshoot * 1e3
echo "step_code_overshoot_mv = $&overshoot_mv"
.endc
