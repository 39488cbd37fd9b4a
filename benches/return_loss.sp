output stage return loss
.param itotal=16.7m isink=2.5m
.param iin={itotal/100}
.param high={vdd-0.88} low={vdd-1.18}

vvdd vdd 0 {vdd}

* port under test, and a bare copy for the pad load
xdut prep pren mainp mainn postp postn ibpre ibmain ibpost ibsink ibkeep tx_on padp padn vdd 0 output_stage
xpadp padp vdd 0 pad
xpadn padn vdd 0 pad
xbare prep pren mainp mainn postp postn barepre baremain barepost baresink ibkeep tx_on barep baren vdd 0 output_stage

* tap bias input diode and currents
xmtap ibkeep ibkeep vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=32 as=0.68p ad=0.68p ps=4.68u pd=4.68u
iin ibkeep 0 {iin}
ipre vdd ibpre {iin*1/32}
imain vdd ibmain {iin*21/32}
ipost vdd ibpost {iin*10/32}
isinkdac ibsink 0 {isink/100}
ibarepre vdd barepre {iin*1/32}
ibaremain vdd baremain {iin*21/32}
ibarepost vdd barepost {iin*10/32}
ibaresink baresink 0 {isink/100}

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

* differential drive into the pads, single-ended drive into the bare copy
idiff padn padp dc 0 ac 1
iprobe 0 barep dc 0 ac 1

.control
ac dec 50 10meg 4g
let zdd = v(padp)-v(padn)
let reflection = (zdd-100)/(zdd+100)
let sdd22_max_db = vecmax(db(reflection))
let load = real(imag(1/v(barep))/(2*pi*frequency))
let pad_load_ff = load[length(load)-1]*1e15
print sdd22_max_db pad_load_ff
.endc
