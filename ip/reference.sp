.subckt reference vbg vsense vcm thrcm thrpk bleed vdd gnd

* amplifier tail bias
xrbias vdd sinkbias gnd rhigh w=0.5u l=130u $ 420 kohm, about 5 uA
xmbias sinkbias sinkbias gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail unit

* bandgap current, vbg across rsil
* both threshold drops carry two bleed units, a fixed share of this current, so they are ratios
* of 0.5 um rsil resistors times vbg
xmcoretail coretail sinkbias gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one tail unit
xmcorein coreload core coretail gnd sg13_hv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ long for gain, wide for a low vgs
xmcoreref coregate vbg coretail gnd sg13_hv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ long for gain, the only load on vbg
xmcoreload coreload coreload vdd vdd sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same density as the core units
xmcoremirror coregate coreload vdd vdd sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same density as the core units
xmcore lift coregate vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ eight units, 20 uA
xrlift lift core gnd rsil w=0.5u l=735.1u $ 10 kohm, lifts the mirror drain toward the master feed level
xrcore core gnd gnd rsil w=0.5u l=4414u $ 60 kohm, 20 uA at 1.2 V
xrcorezero coregate corezero gnd rppd w=1u l=80u $ 21 kohm, phase margin above 65 degrees
xccore corezero core cap_cmim w=36.8u l=36.8u $ 2 pF, miller around the core units

* bleed master
* a follower from the master collector supplies the bases of every unit on the bleed line. with
* the master diode-connected, the eleven bases in the lane would take 6 to 12% of its current and
* shrink both threshold drops by that share
xmmaster feed coregate vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ two units, 5 uA
xrfeed feed master gnd rppd w=1u l=230u $ 60 kohm, drops 0.3 V so the master stays under 1.6 V vce
xqsmaster master bleed masteremitter gnd npn13G2 Nx=1 $ bleed unit
xrmaster masteremitter gnd gnd rppd w=1u l=76.9u $ 20 kohm
xmhelper vdd feed bleed gnd sg13_hv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ wide, a low vgs keeps the master under 1.6 V vce
xrhelper bleed gnd gnd rhigh w=0.5u l=75u $ 240 kohm, about 3 uA keeps the helper fast
xcfeed feed gnd cap_cmim w=18.4u l=18.4u $ 0.5 pF, dominant pole of the helper loop

* thrcm, vsense less 0.5 V less one vbe
* the replica is diode-connected in the chain, so no base current flows through the 50 kohm, and
* its emitter drives the threshold line, whose only load is the gates behind the selection switches
xrdrop vsense drop gnd rsil w=0.5u l=3678.3u $ 50 kohm, 0.5 V at two units, narrow for a third of the capacitance
xqsreplica drop drop thrcm gnd npn13G2 Nx=1 $ detector follower replica
xqsreplicaa thrcm bleed replicaa gnd npn13G2 Nx=1 $ bleed unit
xrreplicaa replicaa gnd gnd rppd w=1u l=76.9u $ 20 kohm
xqsreplicab thrcm bleed replicab gnd npn13G2 Nx=1 $ bleed unit
xrreplicab replicab gnd gnd rppd w=1u l=76.9u $ 20 kohm

* thrpk, vcm plus 0.2 V
* a copy of two bleed units flows from thrpk into vcm, and two bleed units take it out of vcm
* again, so the detector's follower keeps its own current
xmstep thrpk coregate vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ four units, 10 uA
xrstep thrpk vcm gnd rsil w=0.5u l=1470.9u $ 20 kohm, 0.2 V at 10 uA
xrreturn vcm returntop gnd rppd w=1u l=153.8u $ 40 kohm, keeps the return sinks under 1.4 V vce
xqsreturna returntop bleed returna gnd npn13G2 Nx=1 $ bleed unit
xrreturna returna gnd gnd rppd w=1u l=76.9u $ 20 kohm
xqsreturnb returntop bleed returnb gnd npn13G2 Nx=1 $ bleed unit
xrreturnb returnb gnd gnd rppd w=1u l=76.9u $ 20 kohm

* wire estimates
cbleed bleed gnd 20f $ estimate, bleed line to the detectors
cthrcm thrcm gnd 10f $ estimate, local output wiring
cthrpk thrpk gnd 10f $ estimate, local output wiring

.ends reference
