output stage return loss
.param high={vdd-0.88} low={vdd-1.18}

vvdd vdd 0 {vdd}

* port under test, and a bare copy for the pad load
xdut prep pren mainp mainn postp postn ibpre ibmain ibpost ibsink ibkeep tx_on padp padn vdd 0 output_stage
xpadp padp vdd 0 pad
xpadn padn vdd 0 pad
xbare prep pren mainp mainn postp postn barepre baremain barepost baresink ibkeep tx_on barep baren vdd 0 output_stage

* tap bias input diode and the typical currents, recalibrated below for the corner
xmtap ibkeep ibkeep vdd vdd sg13_hv_pmos w=8u l=1u ng=1 m=32 as=2.72p ad=2.72p ps=16.68u pd=16.68u
iin ibkeep 0 167u
ipre vdd ibpre 5.22u
imain vdd ibmain 109.6u
ipost vdd ibpost 52.2u
isinkdac ibsink 0 25.2u
ibarepre vdd barepre 5.22u
ibaremain vdd baremain 109.6u
ibarepost vdd barepost 52.2u
ibaresink baresink 0 25.2u

* copy of the termination for the calibration
ireplica 0 replica 1m
xrreplica replica 0 0 rsil w=10u l=64.56u

* static data with padp low
vprep prep_source 0 {low}
vpren pren_source 0 {high}
vmainp mainp_source 0 {low}
vmainn mainn_source 0 {high}
vpostp postp_source 0 {low}
vpostn postn_source 0 {high}
rprep prep_source prep 10
rpren pren_source pren 10
rmainp mainp_source mainp 10
rmainn mainn_source mainn 10
rpostp postp_source postp 10
rpostn postn_source postn 10
vtx tx_on 0 {vddl}

* detectors on both copies, their bleed from a replica of the reference's master
ibleed vdd bleed 5u
xqsbleed bleed bleed bleedfoot 0 npn13G2 Nx=1
xrbleed bleedfoot 0 0 rppd w=1u l=76.9u
xpeakp padp peakp bleed vdd 0 peak_detector
xpeakn padn peakn bleed vdd 0 peak_detector
xcommon padp padn vcm bleed vdd 0 cm_detector
xbarepeakp barep barepeakp bleed vdd 0 peak_detector
xbarepeakn baren barepeakn bleed vdd 0 peak_detector
xbarecommon barep baren barevcm bleed vdd 0 cm_detector

* differential drive into the pads, single-ended drive into the bare copy
idiff padn padp dc 0 ac 1
iprobe 0 barep dc 0 ac 1

.control

* total tail for 400 mV per side into the termination and a 50 ohm line, sink for vdd - 0.5 V
op
let term = v(replica)/1m
let total = 0.4*(term+50)/(50*term)
let unit = total/3200
let sink_current = (0.5/term-total/2)/100
let in_current = total/100
let pre_current = unit
let main_current = unit*21
let post_current = unit*10
alter iin dc = $&in_current
alter ipre dc = $&pre_current
alter imain dc = $&main_current
alter ipost dc = $&post_current
alter isinkdac dc = $&sink_current
alter ibarepre dc = $&pre_current
alter ibaremain dc = $&main_current
alter ibarepost dc = $&post_current
alter ibaresink dc = $&sink_current

ac dec 50 10meg 4g
let zdd = v(padp)-v(padn)
let reflection = (zdd-100)/(zdd+100)
let sdd22_max_db = vecmax(db(reflection))
let load = real(imag(1/v(barep))/(2*pi*frequency))
let pad_load_ff = load[length(load)-1]*1e15
print sdd22_max_db pad_load_ff
.endc
