output stage unit bench
.param itotal=16.7m isink=2.5m
.param pre_units=1 main_units=21 post_units=10
.param iin={itotal/100}
.param high={vdd-0.88} low={vdd-1.18}

vvdd vdd 0 {vdd}
vblock vdd block_vdd 0

xdut prep pren mainp mainn postp postn ibpre ibmain ibpost ibsink ibkeep tx_on padp padn block_vdd 0 output_stage
xpadp padp vdd 0 pad
xpadn padn vdd 0 pad

* tap bias input diode and currents
xmtap ibkeep ibkeep vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=32 as=0.68p ad=0.68p ps=4.68u pd=4.68u
iin ibkeep 0 {iin}
ipre vdd ibpre {iin*pre_units/32}
imain vdd ibmain {iin*main_units/32}
ipost vdd ibpost {iin*post_units/32}
isinkdac ibsink 0 {isink/100}

* channel
tlinep padp 0 farp 0 z0=50 td=2n rel=10 abs=10
tlinen padn 0 farn 0 z0=50 td=2n rel=10 abs=10
ccouplep farp loadp 10n
ccouplen farn loadn 10n
rloadp loadp 0 50
rloadn loadn 0 50

* predriver, balanced until 0.5 ns so that the coupling capacitors start at the mean pad level
* pre leads main by one bit and post trails it
vbitpre bitpre 0 pwl(
+ 0p 0.5 500p 0.5 525p 1 700p 1 725p 0 900p 0 925p 1 1000p 1 1025p 0 1100p 0 1125p 1 1200p 1
+ 1225p 0 1300p 0 1325p 1 1400p 1 1425p 0 1500p 0 1525p 1 2200p 1 2225p 0 2800p 0 2825p 1
+ 2900p 1 2925p 0 3400p 0 3425p 1 3600p 1 3625p 0 4000p 0 4025p 1 4100p 1 4125p 0 4200p 0
+ 4225p 1 4300p 1 4325p 0 4600p 0 4625p 1 5000p 1 5025p 0 5200p 0 5225p 1 5300p 1 5325p 0
+ 5600p 0 5625p 1 5700p 1 5725p 0 5800p 0 5825p 1 6000p 1 6025p 0 6200p 0 6225p 1 6500p 1
+ 6525p 0 6600p 0 6625p 1 6700p 1 6725p 0 6800p 0 6825p 1 6900p 1 6925p 0 7100p 0 7125p 1
+ 7600p 1 7625p 0 7700p 0 7725p 1 7800p 1 7825p 0 8200p 0 8225p 1 8500p 1 8525p 0 8800p 0
+ 8825p 1 8900p 1 8925p 0 9100p 0 9125p 1 9200p 1 9225p 0 9400p 0 9425p 1 9600p 1 9625p 0
+ 9700p 0 9725p 1 9900p 1 9925p 0 10000p 0 10025p 1 10100p 1 10125p 0 10200p 0 10225p 1
+ 10400p 1 10425p 0 10500p 0 10525p 1 10900p 1 10925p 0 11000p 0 11025p 1 11200p 1 11225p 0
+ 11500p 0 11525p 1 11700p 1 11725p 0 11800p 0 11825p 1 11900p 1 11925p 0 12100p 0 12125p 1
+ 12200p 1 12225p 0 12300p 0 12325p 1 12600p 1 12625p 0 12700p 0 12725p 1 13000p 1 13025p 0
+ 13200p 0 13225p 1 13400p 1 13425p 0 13600p 0 13625p 1 13700p 1 13725p 0 13800p 0 13825p 1
+ 13900p 1 13925p 0 14000p 0 14025p 1 14100p 1 14125p 0 14200p 0 14225p 1 14900p 1 14925p 0
+ 15500p 0 15525p 1 15600p 1 15625p 0 16100p 0 16125p 1 16300p 1 16325p 0 16700p 0 16725p 1
+ 16800p 1 16825p 0 16900p 0 16925p 1 17000p 1 17025p 0 17300p 0 17325p 1 17700p 1 17725p 0
+ 17900p 0 17925p 1 18000p 1 18025p 0 18300p 0 18325p 1 18400p 1 18425p 0 18500p 0 18525p 1
+ 18700p 1 18725p 0 18900p 0 18925p 1 19200p 1 19225p 0 19300p 0 19325p 1 19400p 1 19425p 0
+ 19500p 0 19525p 1 19600p 1 19625p 0 19800p 0 19825p 1 20300p 1 20325p 0 20400p 0 20425p 1
+ )
vbitmain bitmain 0 pwl(
+ 0p 0.5 500p 0.5 525p 1 700p 1 725p 0 900p 0 925p 1 1000p 1 1025p 0 1100p 0 1125p 1 1200p 1
+ 1225p 0 1300p 0 1325p 1 1400p 1 1425p 0 1500p 0 1525p 1 2200p 1 2225p 0 2800p 0 2825p 1
+ 2900p 1 2925p 0 3400p 0 3425p 1 3600p 1 3625p 0 4000p 0 4025p 1 4100p 1 4125p 0 4200p 0
+ 4225p 1 4300p 1 4325p 0 4600p 0 4625p 1 5000p 1 5025p 0 5200p 0 5225p 1 5300p 1 5325p 0
+ 5600p 0 5625p 1 5700p 1 5725p 0 5800p 0 5825p 1 6000p 1 6025p 0 6200p 0 6225p 1 6500p 1
+ 6525p 0 6600p 0 6625p 1 6700p 1 6725p 0 6800p 0 6825p 1 6900p 1 6925p 0 7100p 0 7125p 1
+ 7600p 1 7625p 0 7700p 0 7725p 1 7800p 1 7825p 0 8200p 0 8225p 1 8500p 1 8525p 0 8800p 0
+ 8825p 1 8900p 1 8925p 0 9100p 0 9125p 1 9200p 1 9225p 0 9400p 0 9425p 1 9600p 1 9625p 0
+ 9700p 0 9725p 1 9900p 1 9925p 0 10000p 0 10025p 1 10100p 1 10125p 0 10200p 0 10225p 1
+ 10400p 1 10425p 0 10500p 0 10525p 1 10900p 1 10925p 0 11000p 0 11025p 1 11200p 1 11225p 0
+ 11500p 0 11525p 1 11700p 1 11725p 0 11800p 0 11825p 1 11900p 1 11925p 0 12100p 0 12125p 1
+ 12200p 1 12225p 0 12300p 0 12325p 1 12600p 1 12625p 0 12700p 0 12725p 1 13000p 1 13025p 0
+ 13200p 0 13225p 1 13400p 1 13425p 0 13600p 0 13625p 1 13700p 1 13725p 0 13800p 0 13825p 1
+ 13900p 1 13925p 0 14000p 0 14025p 1 14100p 1 14125p 0 14200p 0 14225p 1 14900p 1 14925p 0
+ 15500p 0 15525p 1 15600p 1 15625p 0 16100p 0 16125p 1 16300p 1 16325p 0 16700p 0 16725p 1
+ 16800p 1 16825p 0 16900p 0 16925p 1 17000p 1 17025p 0 17300p 0 17325p 1 17700p 1 17725p 0
+ 17900p 0 17925p 1 18000p 1 18025p 0 18300p 0 18325p 1 18400p 1 18425p 0 18500p 0 18525p 1
+ 18700p 1 18725p 0 18900p 0 18925p 1 19200p 1 19225p 0 19300p 0 19325p 1 19400p 1 19425p 0
+ 19500p 0 19525p 1 19600p 1 19625p 0 19800p 0 19825p 1 20300p 1 20325p 0 20400p 0 20425p 1
+ ) td=100p
vbitpost bitpost 0 pwl(
+ 0p 0.5 500p 0.5 525p 1 700p 1 725p 0 900p 0 925p 1 1000p 1 1025p 0 1100p 0 1125p 1 1200p 1
+ 1225p 0 1300p 0 1325p 1 1400p 1 1425p 0 1500p 0 1525p 1 2200p 1 2225p 0 2800p 0 2825p 1
+ 2900p 1 2925p 0 3400p 0 3425p 1 3600p 1 3625p 0 4000p 0 4025p 1 4100p 1 4125p 0 4200p 0
+ 4225p 1 4300p 1 4325p 0 4600p 0 4625p 1 5000p 1 5025p 0 5200p 0 5225p 1 5300p 1 5325p 0
+ 5600p 0 5625p 1 5700p 1 5725p 0 5800p 0 5825p 1 6000p 1 6025p 0 6200p 0 6225p 1 6500p 1
+ 6525p 0 6600p 0 6625p 1 6700p 1 6725p 0 6800p 0 6825p 1 6900p 1 6925p 0 7100p 0 7125p 1
+ 7600p 1 7625p 0 7700p 0 7725p 1 7800p 1 7825p 0 8200p 0 8225p 1 8500p 1 8525p 0 8800p 0
+ 8825p 1 8900p 1 8925p 0 9100p 0 9125p 1 9200p 1 9225p 0 9400p 0 9425p 1 9600p 1 9625p 0
+ 9700p 0 9725p 1 9900p 1 9925p 0 10000p 0 10025p 1 10100p 1 10125p 0 10200p 0 10225p 1
+ 10400p 1 10425p 0 10500p 0 10525p 1 10900p 1 10925p 0 11000p 0 11025p 1 11200p 1 11225p 0
+ 11500p 0 11525p 1 11700p 1 11725p 0 11800p 0 11825p 1 11900p 1 11925p 0 12100p 0 12125p 1
+ 12200p 1 12225p 0 12300p 0 12325p 1 12600p 1 12625p 0 12700p 0 12725p 1 13000p 1 13025p 0
+ 13200p 0 13225p 1 13400p 1 13425p 0 13600p 0 13625p 1 13700p 1 13725p 0 13800p 0 13825p 1
+ 13900p 1 13925p 0 14000p 0 14025p 1 14100p 1 14125p 0 14200p 0 14225p 1 14900p 1 14925p 0
+ 15500p 0 15525p 1 15600p 1 15625p 0 16100p 0 16125p 1 16300p 1 16325p 0 16700p 0 16725p 1
+ 16800p 1 16825p 0 16900p 0 16925p 1 17000p 1 17025p 0 17300p 0 17325p 1 17700p 1 17725p 0
+ 17900p 0 17925p 1 18000p 1 18025p 0 18300p 0 18325p 1 18400p 1 18425p 0 18500p 0 18525p 1
+ 18700p 1 18725p 0 18900p 0 18925p 1 19200p 1 19225p 0 19300p 0 19325p 1 19400p 1 19425p 0
+ 19500p 0 19525p 1 19600p 1 19625p 0 19800p 0 19825p 1 20300p 1 20325p 0 20400p 0 20425p 1
+ ) td=200p
bprep prep_source 0 v={low}+0.3*v(bitpre)
bpren pren_source 0 v={high}-0.3*v(bitpre)
bmainp mainp_source 0 v={low}+0.3*v(bitmain)
bmainn mainn_source 0 v={high}-0.3*v(bitmain)
bpostp postp_source 0 v={low}+0.3*v(bitpost)
bpostn postn_source 0 v={high}-0.3*v(bitpost)
rprep prep_source prep 10
rpren pren_source pren 10
rmainp mainp_source mainp 10
rmainn mainn_source mainn 10
rpostp postp_source postp 10
rpostn postn_source postn 10

* burst idle from 8 to 14 ns
vtx tx_source 0 pwl(0 {vddl} 8n {vddl} 8.05n 0 14n 0 14.05n {vddl})
rtx tx_source tx_on 100

.control
set noaskquit
tran 1p 18n 0 2p

* pad common mode and gating
let cm = (v(padp)+v(padn))/2
let diff = v(padp)-v(padn)
meas tran cm_active avg cm from=3n to=7.9n
meas tran cm_idle avg cm from=12.5n to=13.9n
let pad_cm_below_vdd_mv = (v(vdd)[0]-cm_active)*1000
let gating_cm_step_mv = (cm_idle-cm_active)*1000
meas tran idle_diff_low min diff from=12.5n to=13.9n
meas tran idle_diff_high max diff from=12.5n to=13.9n
let idle_diff_mv = (idle_diff_high-idle_diff_low)*1000
meas tran tail_active avg v(xdut.main_degen1) from=3n to=7.9n
meas tran tail_idle max v(xdut.main_degen1) from=12.5n to=13.9n
let tail_idle_pct = 100*tail_idle/tail_active
let tail_target = 0.95*tail_active
meas tran tail_wake when v(xdut.main_degen1)=tail_target rise=1 td=14n
let tail_wake_ps = (tail_wake-14.025e-9)*1e12
meas tran keep_active max v(xdut.keep_degen_p) from=3n to=7.9n
meas tran keep_idle avg v(xdut.keep_degen_p) from=12.5n to=13.9n
let keeper_active_mv = keep_active*1000
let keeper_idle_mv = keep_idle*1000
meas tran ffe_diff_high max diff from=3n to=7.9n
meas tran ffe_diff_low min diff from=3n to=7.9n
let ffe_swing_mv = (ffe_diff_high-ffe_diff_low)*1000

* supply of the block alone
meas tran supply_active avg i(vblock) from=3n to=7.9n
meas tran supply_idle avg i(vblock) from=12.5n to=13.9n
let supply_active_ma = supply_active*1000
let supply_idle_ma = supply_idle*1000
let power_active_mw = supply_active_ma*v(vdd)[0]

* collector to emitter voltages, operating point included
let vce_qmainp = v(padn)-v(xdut.main_emitter)
let vce_qmainn = v(padp)-v(xdut.main_emitter)
let vce_qprep = v(padp)-v(xdut.pre_emitter)
let vce_qpren = v(padn)-v(xdut.pre_emitter)
let vce_qpostp = v(padp)-v(xdut.post_emitter)
let vce_qpostn = v(padn)-v(xdut.post_emitter)
let vce_qstmain1 = v(xdut.main_emitter)-v(xdut.main_degen1)
let vce_qstmain2 = v(xdut.main_emitter)-v(xdut.main_degen2)
let vce_qstpost = v(xdut.post_emitter)-v(xdut.post_degen)
let vce_qstpre = v(xdut.pre_emitter)-v(xdut.pre_degen)
let vce_qscasp = v(padp)-v(xdut.sink_top_p)
let vce_qscasn = v(padn)-v(xdut.sink_top_n)
let vce_qssinkp = v(xdut.sink_top_p)-v(xdut.sink_degen_p)
let vce_qssinkn = v(xdut.sink_top_n)-v(xdut.sink_degen_n)
let vce_qskeepp = v(xdut.sink_top_p)-v(xdut.keep_degen_p)
let vce_qskeepn = v(xdut.sink_top_n)-v(xdut.keep_degen_n)
let vce_qsbias = v(block_vdd)-v(xdut.cascode)
let vce_qsmaininput = v(ibmain)-v(xdut.main_input_degen)
let vce_qsmaincopy = v(xdut.main_copy_low)-v(xdut.main_copy_degen)
let vce_qsmaincopycasc = v(xdut.main_copy)-v(xdut.main_copy_low)
let vce_qscmain = v(xdut.main_feed)-v(xdut.main_master)
let vce_qsmmain = v(xdut.main_master)-v(xdut.main_master_degen)
let vce_qshmain = v(xdut.cascode)-v(xdut.main_drive)
let vce_qspostinput = v(ibpost)-v(xdut.post_input_degen)
let vce_qspostcopy = v(xdut.post_copy_low)-v(xdut.post_copy_degen)
let vce_qspostcopycasc = v(xdut.post_copy)-v(xdut.post_copy_low)
let vce_qscpost = v(xdut.post_feed)-v(xdut.post_master)
let vce_qsmpost = v(xdut.post_master)-v(xdut.post_master_degen)
let vce_qshpost = v(xdut.cascode)-v(xdut.post_drive)
let vce_qspreinput = v(ibpre)-v(xdut.pre_input_degen)
let vce_qsprecopy = v(xdut.pre_copy_low)-v(xdut.pre_copy_degen)
let vce_qsprecopycasc = v(xdut.pre_copy)-v(xdut.pre_copy_low)
let vce_qscpre = v(xdut.pre_feed)-v(xdut.pre_master)
let vce_qsmpre = v(xdut.pre_master)-v(xdut.pre_master_degen)
let vce_qshpre = v(xdut.cascode)-v(xdut.pre_drive)
let vce_qscsink = v(xdut.sink_feed)-v(xdut.sink_master)
let vce_qsmsink = v(xdut.sink_master)-v(xdut.sink_master_degen)
let vce_qshsink = v(xdut.cascode)-v(xdut.sink_base)
let vce_qsckeep = v(xdut.keep_feed)-v(xdut.keep_master)
let vce_qsmkeep = v(xdut.keep_master)-v(xdut.keep_master_degen)
let vce_qshkeep = v(xdut.cascode)-v(xdut.keep_drive)
meas tran vce_min_qmainp min vce_qmainp
meas tran vce_max_qmainp max vce_qmainp
meas tran vce_min_qmainn min vce_qmainn
meas tran vce_max_qmainn max vce_qmainn
meas tran vce_min_qprep min vce_qprep
meas tran vce_max_qprep max vce_qprep
meas tran vce_min_qpren min vce_qpren
meas tran vce_max_qpren max vce_qpren
meas tran vce_min_qpostp min vce_qpostp
meas tran vce_max_qpostp max vce_qpostp
meas tran vce_min_qpostn min vce_qpostn
meas tran vce_max_qpostn max vce_qpostn
meas tran vce_max_qstmain1 max vce_qstmain1
meas tran vce_max_qstmain2 max vce_qstmain2
meas tran vce_max_qstpost max vce_qstpost
meas tran vce_max_qstpre max vce_qstpre
meas tran vce_max_qscasp max vce_qscasp
meas tran vce_max_qscasn max vce_qscasn
meas tran vce_max_qssinkp max vce_qssinkp
meas tran vce_max_qssinkn max vce_qssinkn
meas tran vce_max_qskeepp max vce_qskeepp
meas tran vce_max_qskeepn max vce_qskeepn
meas tran vce_max_qsbias max vce_qsbias
meas tran vce_max_qsmaininput max vce_qsmaininput
meas tran vce_max_qsmaincopy max vce_qsmaincopy
meas tran vce_max_qsmaincopycasc max vce_qsmaincopycasc
meas tran vce_max_qscmain max vce_qscmain
meas tran vce_max_qsmmain max vce_qsmmain
meas tran vce_max_qshmain max vce_qshmain
meas tran vce_max_qspostinput max vce_qspostinput
meas tran vce_max_qspostcopy max vce_qspostcopy
meas tran vce_max_qspostcopycasc max vce_qspostcopycasc
meas tran vce_max_qscpost max vce_qscpost
meas tran vce_max_qsmpost max vce_qsmpost
meas tran vce_max_qshpost max vce_qshpost
meas tran vce_max_qspreinput max vce_qspreinput
meas tran vce_max_qsprecopy max vce_qsprecopy
meas tran vce_max_qsprecopycasc max vce_qsprecopycasc
meas tran vce_max_qscpre max vce_qscpre
meas tran vce_max_qsmpre max vce_qsmpre
meas tran vce_max_qshpre max vce_qshpre
meas tran vce_max_qscsink max vce_qscsink
meas tran vce_max_qsmsink max vce_qsmsink
meas tran vce_max_qshsink max vce_qshsink
meas tran vce_max_qsckeep max vce_qsckeep
meas tran vce_max_qsmkeep max vce_qsmkeep
meas tran vce_max_qshkeep max vce_qshkeep

print pad_cm_below_vdd_mv gating_cm_step_mv idle_diff_mv tail_idle_pct tail_wake_ps
print keeper_active_mv keeper_idle_mv ffe_swing_mv supply_active_ma supply_idle_ma power_active_mw
print vce_min_qmainp vce_max_qmainp
print vce_min_qmainn vce_max_qmainn
print vce_min_qprep vce_max_qprep
print vce_min_qpren vce_max_qpren
print vce_min_qpostp vce_max_qpostp
print vce_min_qpostn vce_max_qpostn
print vce_max_qstmain1 vce_max_qstmain2 vce_max_qstpost vce_max_qstpre vce_max_qscasp vce_max_qscasn
print vce_max_qssinkp vce_max_qssinkn vce_max_qskeepp vce_max_qskeepn vce_max_qsbias vce_max_qsmaininput
print vce_max_qsmaincopy vce_max_qsmaincopycasc vce_max_qscmain vce_max_qsmmain vce_max_qshmain vce_max_qspostinput
print vce_max_qspostcopy vce_max_qspostcopycasc vce_max_qscpost vce_max_qsmpost vce_max_qshpost vce_max_qspreinput
print vce_max_qsprecopy vce_max_qsprecopycasc vce_max_qscpre vce_max_qsmpre vce_max_qshpre vce_max_qscsink
print vce_max_qsmsink vce_max_qshsink vce_max_qsckeep vce_max_qsmkeep vce_max_qshkeep

* swing with pre and post off
alterparam pre_units=0
alterparam main_units=32
alterparam post_units=0
reset
tran 1p 3.2n 0 2p
let diff = v(padp)-v(padn)
meas tran high_level avg diff from=2.1n to=2.28n
meas tran low_level avg diff from=2.7n to=2.88n
let swing_mv = (high_level-low_level)*1000
let lower = low_level+0.2*(high_level-low_level)
let upper = low_level+0.8*(high_level-low_level)
meas tran fall_start when diff=upper fall=1 td=2.28n
meas tran fall_end when diff=lower fall=1 td=2.28n
meas tran rise_start when diff=lower rise=1 td=2.88n
meas tran rise_end when diff=upper rise=1 td=2.88n
meas tran cross when diff=0 fall=1 td=2.28n
let fall_ps = (fall_end-fall_start)*1e12
let rise_ps = (rise_end-rise_start)*1e12
let delay_ps = (cross-2.3125e-9)*1e12
print swing_mv rise_ps fall_ps delay_ps
.endc
