output stage unit bench
.param itotal=16.7m isink=2.5m
.param iin={itotal/100}
.param high={vdd-0.88} low={vdd-1.18}

vvdd vdd 0 {vdd}

xdut prep pren mainp mainn postp postn ibpre ibmain ibpost ibsink ibkeep tx_on padp padn vdd 0 output_stage
xpadp padp vdd 0 pad
xpadn padn vdd 0 pad

* tap bias input diode and currents
xmtap ibkeep ibkeep vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=32 as=0.68p ad=0.68p ps=4.68u pd=4.68u
iin ibkeep 0 {iin}
ipre vdd ibpre {iin*1/32}
imain vdd ibmain {iin*21/32}
ipost vdd ibpost {iin*10/32}
isinkdac ibsink 0 {isink/100}

* channel
tlinep padp 0 farp 0 z0=50 td=2n
tlinen padn 0 farn 0 z0=50 td=2n
ccouplep farp loadp 10n
ccouplen farn loadn 10n
rloadp loadp 0 50
rloadn loadn 0 50

* predriver, pre leads main by one bit and post trails it
vbitpre bitpre 0 pwl(
+ 0p 1 200p 1 225p 0 400p 0 425p 1 500p 1 525p 0 600p 0 625p 1 700p 1 725p 0 800p 0 825p 1
+ 900p 1 925p 0 1000p 0 1025p 1 1700p 1 1725p 0 2300p 0 2325p 1 2400p 1 2425p 0 2900p 0 2925p 1
+ 3100p 1 3125p 0 3500p 0 3525p 1 3600p 1 3625p 0 3700p 0 3725p 1 3800p 1 3825p 0 4100p 0
+ 4125p 1 4500p 1 4525p 0 4700p 0 4725p 1 4800p 1 4825p 0 5100p 0 5125p 1 5200p 1 5225p 0
+ 5300p 0 5325p 1 5500p 1 5525p 0 5700p 0 5725p 1 6000p 1 6025p 0 6100p 0 6125p 1 6200p 1
+ 6225p 0 6300p 0 6325p 1 6400p 1 6425p 0 6600p 0 6625p 1 7100p 1 7125p 0 7200p 0 7225p 1
+ 7300p 1 7325p 0 7700p 0 7725p 1 8000p 1 8025p 0 8300p 0 8325p 1 8400p 1 8425p 0 8600p 0
+ 8625p 1 8700p 1 8725p 0 8900p 0 8925p 1 9100p 1 9125p 0 9200p 0 9225p 1 9400p 1 9425p 0
+ 9500p 0 9525p 1 9600p 1 9625p 0 9700p 0 9725p 1 9900p 1 9925p 0 10000p 0 10025p 1 10400p 1
+ 10425p 0 10500p 0 10525p 1 10700p 1 10725p 0 11000p 0 11025p 1 11200p 1 11225p 0 11300p 0
+ 11325p 1 11400p 1 11425p 0 11600p 0 11625p 1 11700p 1 11725p 0 11800p 0 11825p 1 12100p 1
+ 12125p 0 12200p 0 12225p 1 12500p 1 12525p 0 12700p 0 12725p 1 12900p 1 12925p 0 13100p 0
+ 13125p 1 13200p 1 13225p 0 13300p 0 13325p 1 13400p 1 13425p 0 13500p 0 13525p 1 13600p 1
+ 13625p 0 13700p 0 13725p 1 14400p 1 14425p 0 15000p 0 15025p 1 15100p 1 15125p 0 15600p 0
+ 15625p 1 15800p 1 15825p 0 16200p 0 16225p 1 16300p 1 16325p 0 16400p 0 16425p 1 16500p 1
+ 16525p 0 16800p 0 16825p 1 17200p 1 17225p 0 17400p 0 17425p 1 17500p 1 17525p 0 17800p 0
+ 17825p 1 17900p 1 17925p 0 18000p 0 18025p 1 18200p 1 18225p 0 18400p 0 18425p 1 18700p 1
+ 18725p 0 18800p 0 18825p 1 18900p 1 18925p 0 19000p 0 19025p 1 19100p 1 19125p 0 19300p 0
+ 19325p 1 19800p 1 19825p 0 19900p 0 19925p 1 20000p 1 20025p 0 20400p 0 20425p 1 20700p 1
+ 20725p 0
+ )
vbitmain bitmain 0 pwl(
+ 0p 1 200p 1 225p 0 400p 0 425p 1 500p 1 525p 0 600p 0 625p 1 700p 1 725p 0 800p 0 825p 1
+ 900p 1 925p 0 1000p 0 1025p 1 1700p 1 1725p 0 2300p 0 2325p 1 2400p 1 2425p 0 2900p 0 2925p 1
+ 3100p 1 3125p 0 3500p 0 3525p 1 3600p 1 3625p 0 3700p 0 3725p 1 3800p 1 3825p 0 4100p 0
+ 4125p 1 4500p 1 4525p 0 4700p 0 4725p 1 4800p 1 4825p 0 5100p 0 5125p 1 5200p 1 5225p 0
+ 5300p 0 5325p 1 5500p 1 5525p 0 5700p 0 5725p 1 6000p 1 6025p 0 6100p 0 6125p 1 6200p 1
+ 6225p 0 6300p 0 6325p 1 6400p 1 6425p 0 6600p 0 6625p 1 7100p 1 7125p 0 7200p 0 7225p 1
+ 7300p 1 7325p 0 7700p 0 7725p 1 8000p 1 8025p 0 8300p 0 8325p 1 8400p 1 8425p 0 8600p 0
+ 8625p 1 8700p 1 8725p 0 8900p 0 8925p 1 9100p 1 9125p 0 9200p 0 9225p 1 9400p 1 9425p 0
+ 9500p 0 9525p 1 9600p 1 9625p 0 9700p 0 9725p 1 9900p 1 9925p 0 10000p 0 10025p 1 10400p 1
+ 10425p 0 10500p 0 10525p 1 10700p 1 10725p 0 11000p 0 11025p 1 11200p 1 11225p 0 11300p 0
+ 11325p 1 11400p 1 11425p 0 11600p 0 11625p 1 11700p 1 11725p 0 11800p 0 11825p 1 12100p 1
+ 12125p 0 12200p 0 12225p 1 12500p 1 12525p 0 12700p 0 12725p 1 12900p 1 12925p 0 13100p 0
+ 13125p 1 13200p 1 13225p 0 13300p 0 13325p 1 13400p 1 13425p 0 13500p 0 13525p 1 13600p 1
+ 13625p 0 13700p 0 13725p 1 14400p 1 14425p 0 15000p 0 15025p 1 15100p 1 15125p 0 15600p 0
+ 15625p 1 15800p 1 15825p 0 16200p 0 16225p 1 16300p 1 16325p 0 16400p 0 16425p 1 16500p 1
+ 16525p 0 16800p 0 16825p 1 17200p 1 17225p 0 17400p 0 17425p 1 17500p 1 17525p 0 17800p 0
+ 17825p 1 17900p 1 17925p 0 18000p 0 18025p 1 18200p 1 18225p 0 18400p 0 18425p 1 18700p 1
+ 18725p 0 18800p 0 18825p 1 18900p 1 18925p 0 19000p 0 19025p 1 19100p 1 19125p 0 19300p 0
+ 19325p 1 19800p 1 19825p 0 19900p 0 19925p 1 20000p 1 20025p 0 20400p 0 20425p 1 20700p 1
+ 20725p 0
+ ) td=100p
vbitpost bitpost 0 pwl(
+ 0p 1 200p 1 225p 0 400p 0 425p 1 500p 1 525p 0 600p 0 625p 1 700p 1 725p 0 800p 0 825p 1
+ 900p 1 925p 0 1000p 0 1025p 1 1700p 1 1725p 0 2300p 0 2325p 1 2400p 1 2425p 0 2900p 0 2925p 1
+ 3100p 1 3125p 0 3500p 0 3525p 1 3600p 1 3625p 0 3700p 0 3725p 1 3800p 1 3825p 0 4100p 0
+ 4125p 1 4500p 1 4525p 0 4700p 0 4725p 1 4800p 1 4825p 0 5100p 0 5125p 1 5200p 1 5225p 0
+ 5300p 0 5325p 1 5500p 1 5525p 0 5700p 0 5725p 1 6000p 1 6025p 0 6100p 0 6125p 1 6200p 1
+ 6225p 0 6300p 0 6325p 1 6400p 1 6425p 0 6600p 0 6625p 1 7100p 1 7125p 0 7200p 0 7225p 1
+ 7300p 1 7325p 0 7700p 0 7725p 1 8000p 1 8025p 0 8300p 0 8325p 1 8400p 1 8425p 0 8600p 0
+ 8625p 1 8700p 1 8725p 0 8900p 0 8925p 1 9100p 1 9125p 0 9200p 0 9225p 1 9400p 1 9425p 0
+ 9500p 0 9525p 1 9600p 1 9625p 0 9700p 0 9725p 1 9900p 1 9925p 0 10000p 0 10025p 1 10400p 1
+ 10425p 0 10500p 0 10525p 1 10700p 1 10725p 0 11000p 0 11025p 1 11200p 1 11225p 0 11300p 0
+ 11325p 1 11400p 1 11425p 0 11600p 0 11625p 1 11700p 1 11725p 0 11800p 0 11825p 1 12100p 1
+ 12125p 0 12200p 0 12225p 1 12500p 1 12525p 0 12700p 0 12725p 1 12900p 1 12925p 0 13100p 0
+ 13125p 1 13200p 1 13225p 0 13300p 0 13325p 1 13400p 1 13425p 0 13500p 0 13525p 1 13600p 1
+ 13625p 0 13700p 0 13725p 1 14400p 1 14425p 0 15000p 0 15025p 1 15100p 1 15125p 0 15600p 0
+ 15625p 1 15800p 1 15825p 0 16200p 0 16225p 1 16300p 1 16325p 0 16400p 0 16425p 1 16500p 1
+ 16525p 0 16800p 0 16825p 1 17200p 1 17225p 0 17400p 0 17425p 1 17500p 1 17525p 0 17800p 0
+ 17825p 1 17900p 1 17925p 0 18000p 0 18025p 1 18200p 1 18225p 0 18400p 0 18425p 1 18700p 1
+ 18725p 0 18800p 0 18825p 1 18900p 1 18925p 0 19000p 0 19025p 1 19100p 1 19125p 0 19300p 0
+ 19325p 1 19800p 1 19825p 0 19900p 0 19925p 1 20000p 1 20025p 0 20400p 0 20425p 1 20700p 1
+ 20725p 0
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
option method=gear
tran 1p 20n 0 2p

* pad common mode and gating
let diff = v(padp,padn)
let cm = (v(padp)+v(padn))/2
meas tran cm_active avg cm from=3n to=7.9n
meas tran cm_idle avg cm from=12.5n to=13.9n
let pad_cm_below_vdd_mv = (vdd - cm_active)*1000
let gating_cm_step_mv = (cm_idle - cm_active)*1000
meas tran idle_diff_pp pp diff from=12.5n to=13.9n
let idle_diff_mv = idle_diff_pp*1000
meas tran tail_active avg v(xdut.main_degen1) from=3n to=7.9n
meas tran tail_idle max v(xdut.main_degen1) from=12.5n to=13.9n
let tail_idle_pct = 100*tail_idle/tail_active
meas tran tail_wake when v(xdut.main_degen1)=0.95*tail_active rise=1 td=14n
let tail_wake_ps = (tail_wake-14.025n)*1e12
meas tran keep_active max v(xdut.keep_degen_p) from=3n to=7.9n
meas tran keep_idle avg v(xdut.keep_degen_p) from=12.5n to=13.9n
let keeper_active_mv = keep_active*1000
let keeper_idle_mv = keep_idle*1000
meas tran ffe_diff_max max diff from=3n to=7.9n
meas tran ffe_diff_min min diff from=3n to=7.9n
let ffe_swing_mv = (ffe_diff_max-ffe_diff_min)*1000

* supply
meas tran supply_active avg i(vvdd) from=3n to=7.9n
meas tran supply_idle avg i(vvdd) from=12.5n to=13.9n
let supply_active_ma = -supply_active*1000
let supply_idle_ma = -supply_idle*1000
let power_active_mw = supply_active_ma*vdd

* device voltages
meas tran vce_min_xqmainp min v(padn,xdut.main_emitter)
meas tran vce_max_xqmainp max v(padn,xdut.main_emitter)
meas tran vce_min_xqmainn min v(padp,xdut.main_emitter)
meas tran vce_max_xqmainn max v(padp,xdut.main_emitter)
meas tran vce_min_xqprep min v(padp,xdut.pre_emitter)
meas tran vce_max_xqprep max v(padp,xdut.pre_emitter)
meas tran vce_min_xqpren min v(padn,xdut.pre_emitter)
meas tran vce_max_xqpren max v(padn,xdut.pre_emitter)
meas tran vce_min_xqpostp min v(padp,xdut.post_emitter)
meas tran vce_max_xqpostp max v(padp,xdut.post_emitter)
meas tran vce_min_xqpostn min v(padn,xdut.post_emitter)
meas tran vce_max_xqpostn max v(padn,xdut.post_emitter)
meas tran vce_max_xqstmain1 max v(xdut.main_emitter,xdut.main_degen1)
meas tran vce_max_xqstmain2 max v(xdut.main_emitter,xdut.main_degen2)
meas tran vce_max_xqstpost max v(xdut.post_emitter,xdut.post_degen)
meas tran vce_max_xqstpre max v(xdut.pre_emitter,xdut.pre_degen)
meas tran vce_max_xqscasp max v(padp,xdut.sink_top_p)
meas tran vce_max_xqscasn max v(padn,xdut.sink_top_n)
meas tran vce_max_xqssinkp max v(xdut.sink_top_p,xdut.sink_degen_p)
meas tran vce_max_xqssinkn max v(xdut.sink_top_n,xdut.sink_degen_n)
meas tran vce_max_xqskeepp max v(xdut.sink_top_p,xdut.keep_degen_p)
meas tran vce_max_xqskeepn max v(xdut.sink_top_n,xdut.keep_degen_n)
meas tran vce_max_xqsbias max v(vdd,xdut.cascode)
meas tran vce_max_xqsmaininput max v(ibmain,xdut.main_input_degen)
meas tran vce_max_xqsmaincopy max v(xdut.main_copy_low,xdut.main_copy_degen)
meas tran vce_max_xqsmaincopycasc max v(xdut.main_copy,xdut.main_copy_low)
meas tran vce_max_xqscmain max v(xdut.main_feed,xdut.main_master)
meas tran vce_max_xqsmmain max v(xdut.main_master,xdut.main_master_degen)
meas tran vce_max_xqshmain max v(xdut.cascode,xdut.main_drive)
meas tran vce_max_xqspostinput max v(ibpost,xdut.post_input_degen)
meas tran vce_max_xqspostcopy max v(xdut.post_copy_low,xdut.post_copy_degen)
meas tran vce_max_xqspostcopycasc max v(xdut.post_copy,xdut.post_copy_low)
meas tran vce_max_xqscpost max v(xdut.post_feed,xdut.post_master)
meas tran vce_max_xqsmpost max v(xdut.post_master,xdut.post_master_degen)
meas tran vce_max_xqshpost max v(xdut.cascode,xdut.post_drive)
meas tran vce_max_xqspreinput max v(ibpre,xdut.pre_input_degen)
meas tran vce_max_xqsprecopy max v(xdut.pre_copy_low,xdut.pre_copy_degen)
meas tran vce_max_xqsprecopycasc max v(xdut.pre_copy,xdut.pre_copy_low)
meas tran vce_max_xqscpre max v(xdut.pre_feed,xdut.pre_master)
meas tran vce_max_xqsmpre max v(xdut.pre_master,xdut.pre_master_degen)
meas tran vce_max_xqshpre max v(xdut.cascode,xdut.pre_drive)
meas tran vce_max_xqscsink max v(xdut.sink_feed,xdut.sink_master)
meas tran vce_max_xqsmsink max v(xdut.sink_master,xdut.sink_master_degen)
meas tran vce_max_xqshsink max v(xdut.cascode,xdut.sink_base)
meas tran vce_max_xqsckeep max v(xdut.keep_feed,xdut.keep_master)
meas tran vce_max_xqsmkeep max v(xdut.keep_master,xdut.keep_master_degen)
meas tran vce_max_xqshkeep max v(xdut.cascode,xdut.keep_drive)
print pad_cm_below_vdd_mv gating_cm_step_mv idle_diff_mv tail_idle_pct tail_wake_ps
print keeper_active_mv keeper_idle_mv ffe_swing_mv supply_active_ma supply_idle_ma power_active_mw
print vce_min_xqmainp vce_max_xqmainp
print vce_min_xqmainn vce_max_xqmainn
print vce_min_xqprep vce_max_xqprep
print vce_min_xqpren vce_max_xqpren
print vce_min_xqpostp vce_max_xqpostp
print vce_min_xqpostn vce_max_xqpostn
print vce_max_xqstmain1 vce_max_xqstmain2 vce_max_xqstpost vce_max_xqstpre vce_max_xqscasp vce_max_xqscasn vce_max_xqssinkp vce_max_xqssinkn vce_max_xqskeepp vce_max_xqskeepn vce_max_xqsbias vce_max_xqsmaininput
print vce_max_xqsmaincopy vce_max_xqsmaincopycasc vce_max_xqscmain vce_max_xqsmmain vce_max_xqshmain vce_max_xqspostinput vce_max_xqspostcopy vce_max_xqspostcopycasc vce_max_xqscpost vce_max_xqsmpost vce_max_xqshpost vce_max_xqspreinput
print vce_max_xqsprecopy vce_max_xqsprecopycasc vce_max_xqscpre vce_max_xqsmpre vce_max_xqshpre vce_max_xqscsink vce_max_xqsmsink vce_max_xqshsink vce_max_xqsckeep vce_max_xqsmkeep vce_max_xqshkeep

* swing, pre and post off
alter ipre dc=0
alter imain dc={iin}
alter ipost dc=0
tran 1p 3n 0 2p
let diff = v(padp,padn)
meas tran high_level avg diff from=1.6n to=1.78n
meas tran low_level avg diff from=2.2n to=2.38n
let swing_mv = (high_level-low_level)*1000
let lower = low_level+0.2*(high_level-low_level)
let upper = low_level+0.8*(high_level-low_level)
meas tran fall_start when diff=upper fall=1 td=1.78n
meas tran fall_end when diff=lower fall=1 td=1.78n
meas tran rise_start when diff=lower rise=1 td=2.38n
meas tran rise_end when diff=upper rise=1 td=2.38n
let fall_ps = (fall_end-fall_start)*1e12
let rise_ps = (rise_end-rise_start)*1e12
meas tran cross when diff=0 fall=1 td=1.78n
let delay_ps = (cross-1.8125n)*1e12
print swing_mv rise_ps fall_ps delay_ps
.endc
