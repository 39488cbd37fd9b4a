current_dac unit bench

* supplies, each cell's own currents through its vsupply and vsupplyl
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vsupplym vdd vddm 0
vsupplylm vddl vddlm 0
vsupplyb vdd vddb 0
vsupplylb vddl vddlb 0

* modulation and bias references, switched on at 2 ns in the transient
iirefm 0 irefm dc 30u pwl(0 0 2n 0 2.5n 30u)
iirefb 0 irefb dc 10u pwl(0 0 2n 0 2.5n 10u)

* out held at vdd - 0.8 V, the middle of its range, so the sink is the cell's own
vholdm outm 0 {vdd-0.8}
vholdb outb 0 {vdd-0.8}

* codes from 100 ohm: 1023 for the operating point; in the transient 512, then 511 at 20 ns
* and 512 again at 27 ns
vcode0 level0 0 dc {vddl} pwl(0 0 20n 0 20.05n {vddl} 27n {vddl} 27.05n 0)
vcode1 level1 0 dc {vddl} pwl(0 0 20n 0 20.05n {vddl} 27n {vddl} 27.05n 0)
vcode2 level2 0 dc {vddl} pwl(0 0 20n 0 20.05n {vddl} 27n {vddl} 27.05n 0)
vcode3 level3 0 dc {vddl} pwl(0 0 20n 0 20.05n {vddl} 27n {vddl} 27.05n 0)
vcode4 level4 0 dc {vddl} pwl(0 0 20n 0 20.05n {vddl} 27n {vddl} 27.05n 0)
vcode5 level5 0 dc {vddl} pwl(0 0 20n 0 20.05n {vddl} 27n {vddl} 27.05n 0)
vcode6 level6 0 dc {vddl} pwl(0 0 20n 0 20.05n {vddl} 27n {vddl} 27.05n 0)
vcode7 level7 0 dc {vddl} pwl(0 0 20n 0 20.05n {vddl} 27n {vddl} 27.05n 0)
vcode8 level8 0 dc {vddl} pwl(0 0 20n 0 20.05n {vddl} 27n {vddl} 27.05n 0)
vcode9 level9 0 dc {vddl} pwl(0 {vddl} 20n {vddl} 20.05n 0 27n 0 27.05n {vddl})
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

xmod code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 irefm outm vddm vddlm 0 current_dac
xbias code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 irefb outb vddb vddlb 0 current_dac

* gear integration: the trapezoidal rule rings on the output current after each edge
.options method=gear

.control

* operating point at code 1023, with every branch current read at its cascode
op
let fullm = -i(vholdm)
let fullb = -i(vholdb)
let supply_mod_ua = (i(vsupplym) + i(vsupplylm))*1e6
let supply_bias_ua = (i(vsupplyb) + i(vsupplylb))*1e6
let iref_mod_mv = v(irefm)*1e3
let iref_bias_mv = v(irefb)*1e3
let gate_mod_mv = v(xmod.gate)*1e3
let gate_bias_mv = v(xbias.gate)*1e3
let tail_mod_mv = v(xmod.tails15)*1e3
let tail_bias_mv = v(xbias.tails15)*1e3
let cascode_mv = v(xmod.cascode)*1e3
let branchm = vector(21)
let branchb = vector(21)
let branchm[0] = @n.xmod.xmcascodeb0.nsg13_hv_nmos[ids]
let branchb[0] = @n.xbias.xmcascodeb0.nsg13_hv_nmos[ids]
let branchm[1] = @n.xmod.xmcascodeb1.nsg13_hv_nmos[ids]
let branchb[1] = @n.xbias.xmcascodeb1.nsg13_hv_nmos[ids]
let branchm[2] = @n.xmod.xmcascodeb2.nsg13_hv_nmos[ids]
let branchb[2] = @n.xbias.xmcascodeb2.nsg13_hv_nmos[ids]
let branchm[3] = @n.xmod.xmcascodeb3.nsg13_hv_nmos[ids]
let branchb[3] = @n.xbias.xmcascodeb3.nsg13_hv_nmos[ids]
let branchm[4] = @n.xmod.xmcascodeb4.nsg13_hv_nmos[ids]
let branchb[4] = @n.xbias.xmcascodeb4.nsg13_hv_nmos[ids]
let branchm[5] = @n.xmod.xmcascodeb5.nsg13_hv_nmos[ids]
let branchb[5] = @n.xbias.xmcascodeb5.nsg13_hv_nmos[ids]
let branchm[6] = @n.xmod.xmcascodes1.nsg13_hv_nmos[ids]
let branchb[6] = @n.xbias.xmcascodes1.nsg13_hv_nmos[ids]
let branchm[7] = @n.xmod.xmcascodes2.nsg13_hv_nmos[ids]
let branchb[7] = @n.xbias.xmcascodes2.nsg13_hv_nmos[ids]
let branchm[8] = @n.xmod.xmcascodes3.nsg13_hv_nmos[ids]
let branchb[8] = @n.xbias.xmcascodes3.nsg13_hv_nmos[ids]
let branchm[9] = @n.xmod.xmcascodes4.nsg13_hv_nmos[ids]
let branchb[9] = @n.xbias.xmcascodes4.nsg13_hv_nmos[ids]
let branchm[10] = @n.xmod.xmcascodes5.nsg13_hv_nmos[ids]
let branchb[10] = @n.xbias.xmcascodes5.nsg13_hv_nmos[ids]
let branchm[11] = @n.xmod.xmcascodes6.nsg13_hv_nmos[ids]
let branchb[11] = @n.xbias.xmcascodes6.nsg13_hv_nmos[ids]
let branchm[12] = @n.xmod.xmcascodes7.nsg13_hv_nmos[ids]
let branchb[12] = @n.xbias.xmcascodes7.nsg13_hv_nmos[ids]
let branchm[13] = @n.xmod.xmcascodes8.nsg13_hv_nmos[ids]
let branchb[13] = @n.xbias.xmcascodes8.nsg13_hv_nmos[ids]
let branchm[14] = @n.xmod.xmcascodes9.nsg13_hv_nmos[ids]
let branchb[14] = @n.xbias.xmcascodes9.nsg13_hv_nmos[ids]
let branchm[15] = @n.xmod.xmcascodes10.nsg13_hv_nmos[ids]
let branchb[15] = @n.xbias.xmcascodes10.nsg13_hv_nmos[ids]
let branchm[16] = @n.xmod.xmcascodes11.nsg13_hv_nmos[ids]
let branchb[16] = @n.xbias.xmcascodes11.nsg13_hv_nmos[ids]
let branchm[17] = @n.xmod.xmcascodes12.nsg13_hv_nmos[ids]
let branchb[17] = @n.xbias.xmcascodes12.nsg13_hv_nmos[ids]
let branchm[18] = @n.xmod.xmcascodes13.nsg13_hv_nmos[ids]
let branchb[18] = @n.xbias.xmcascodes13.nsg13_hv_nmos[ids]
let branchm[19] = @n.xmod.xmcascodes14.nsg13_hv_nmos[ids]
let branchb[19] = @n.xbias.xmcascodes14.nsg13_hv_nmos[ids]
let branchm[20] = @n.xmod.xmcascodes15.nsg13_hv_nmos[ids]
let branchb[20] = @n.xbias.xmcascodes15.nsg13_hv_nmos[ids]

* carries of the search: each bit against the bits below it, each segment against bits 0 to 5
let lsbm = fullm/1023
let lsbb = fullb/1023
let stepm = vector(20)
let stepb = vector(20)
let belowm = 0
let belowb = 0
let k = 1
while k < 6
  let belowm = belowm + branchm[k - 1]
  let belowb = belowb + branchb[k - 1]
  let stepm[k - 1] = branchm[k] - belowm
  let stepb[k - 1] = branchb[k] - belowb
  let k = k + 1
end
let belowm = belowm + branchm[5]
let belowb = belowb + branchb[5]
let j = 0
while j < 15
  let stepm[5 + j] = branchm[6 + j] - belowm
  let stepb[5 + j] = branchb[6 + j] - belowb
  let j = j + 1
end
let dnlm = stepm/lsbm - 1
let dnlb = stepb/lsbb - 1
let dnl_worst_mod_lsb = minimum(dnlm)
let dnl_worst_bias_lsb = minimum(dnlb)
let dnl_high_mod_lsb = maximum(dnlm)
let dnl_high_bias_lsb = maximum(dnlb)
let dnl_512_mod_lsb = dnlm[12]
let dnl_512_bias_lsb = dnlb[12]

* codes 1, 511, 512 and 1023 against code x I(iref)/128
let unitm = 30u/128
let unitb = 10u/128
let code1m = branchm[0]
let code1b = branchb[0]
let code512m = mean(branchm[6,13])*8
let code512b = mean(branchb[6,13])*8
let code511m = mean(branchm[0,12])*13
let code511b = mean(branchb[0,12])*13
let error_1_mod_pct = (code1m/unitm - 1)*100
let error_511_mod_pct = (code511m/(511*unitm) - 1)*100
let error_512_mod_pct = (code512m/(512*unitm) - 1)*100
let error_1023_mod_pct = (fullm/(1023*unitm) - 1)*100
let error_1_bias_pct = (code1b/unitb - 1)*100
let error_511_bias_pct = (code511b/(511*unitb) - 1)*100
let error_512_bias_pct = (code512b/(512*unitb) - 1)*100
let error_1023_bias_pct = (fullb/(1023*unitb) - 1)*100
let branch_sum_error_mod_lsb = (mean(branchm)*21 - fullm)/lsbm
let branch_sum_error_bias_lsb = (mean(branchb)*21 - fullb)/lsbb
print dnl_worst_mod_lsb dnl_worst_bias_lsb dnl_high_mod_lsb dnl_high_bias_lsb dnl_512_mod_lsb dnl_512_bias_lsb
print error_1_mod_pct error_511_mod_pct error_512_mod_pct error_1023_mod_pct
print error_1_bias_pct error_511_bias_pct error_512_bias_pct error_1023_bias_pct
print branch_sum_error_mod_lsb branch_sum_error_bias_lsb supply_mod_ua supply_bias_ua
print iref_mod_mv iref_bias_mv gate_mod_mv gate_bias_mv tail_mod_mv tail_bias_mv cascode_mv

* power-up at code 512 from the reference edge, then 511 and 512 again
tran 20p 34n 0 100p
meas tran final_mod avg i(vholdm) from=19n to=20n
meas tran final_bias avg i(vholdb) from=19n to=20n
meas tran lower_mod avg i(vholdm) from=26n to=27n
meas tran lower_bias avg i(vholdb) from=26n to=27n
meas tran again_mod avg i(vholdm) from=33n to=34n
meas tran again_bias avg i(vholdb) from=33n to=34n
let sinkm = -i(vholdm)
let sinkb = -i(vholdb)
let bandm = abs(sinkm + final_mod)/(-final_mod) - 0.01
let bandb = abs(sinkb + final_bias)/(-final_bias) - 0.01
meas tran entry_mod when bandm=0 cross=last from=2n to=20n
meas tran entry_bias when bandb=0 cross=last from=2n to=20n
meas tran peak_mod max sinkm from=2n to=20n
meas tran peak_bias max sinkb from=2n to=20n
let downm = abs(sinkm + lower_mod)/op1.lsbm - 0.5
let downb = abs(sinkb + lower_bias)/op1.lsbb - 0.5
let upm = abs(sinkm + again_mod)/op1.lsbm - 0.5
let upb = abs(sinkb + again_bias)/op1.lsbb - 0.5
meas tran down_mod when downm=0 cross=last from=20n to=27n
meas tran down_bias when downb=0 cross=last from=20n to=27n
meas tran up_mod when upm=0 cross=last from=27n to=34n
meas tran up_bias when upb=0 cross=last from=27n to=34n
let power_up_mod_ns = (entry_mod - 2n)*1e9
let power_up_bias_ns = (entry_bias - 2n)*1e9
let power_up_settle_ns = max(power_up_mod_ns, power_up_bias_ns)
let overshoot_mod_pct = (peak_mod/(-final_mod) - 1)*100
let overshoot_bias_pct = (peak_bias/(-final_bias) - 1)*100
let step_down_mod_ns = (down_mod - 20n)*1e9
let step_down_bias_ns = (down_bias - 20n)*1e9
let step_up_mod_ns = (up_mod - 27n)*1e9
let step_up_bias_ns = (up_bias - 27n)*1e9
let code_step_settle_ns = max(max(step_down_mod_ns, step_down_bias_ns), max(step_up_mod_ns, step_up_bias_ns))
let step_512_mod_lsb = (lower_mod - again_mod)/op1.lsbm
let step_512_bias_lsb = (lower_bias - again_bias)/op1.lsbb
let settled_512_mod_lsb = (-again_mod - op1.code512m)/op1.lsbm
let settled_512_bias_lsb = (-again_bias - op1.code512b)/op1.lsbb
let monotonic = (minimum(op1.stepm) gt 0) and (minimum(op1.stepb) gt 0) and (step_512_mod_lsb gt 0) and (step_512_bias_lsb gt 0)
print power_up_mod_ns power_up_bias_ns power_up_settle_ns overshoot_mod_pct overshoot_bias_pct
print step_down_mod_ns step_down_bias_ns step_up_mod_ns step_up_bias_ns code_step_settle_ns
print step_512_mod_lsb step_512_bias_lsb settled_512_mod_lsb settled_512_bias_lsb monotonic
rusage time
.endc
