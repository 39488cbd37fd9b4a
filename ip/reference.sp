.subckt reference vbg vsense vcm thrcm thrpk bleed vdd gnd

* amplifier tail bias
xrbias vdd sinkbias gnd rhigh w=0.5u l=130u $ 420 kohm, about 5 uA
xmbias sinkbias sinkbias gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail unit

* bandgap current, vbg across rsil
* both threshold drops carry two bleed units, a fixed share of this current, so they are ratios
* of 1 um rsil resistors times vbg
xmcoretail coretail sinkbias gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one tail unit
xmcorein coreload core coretail gnd sg13_hv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ long for gain, wide for a low vgs
xmcoreref coregate vbg coretail gnd sg13_hv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ long for gain, the only load on vbg
xmcoreload coreload coreload vdd vdd sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same density as the core units
xmcoremirror coregate coreload vdd vdd sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same density as the core units
xmcore lift coregate vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ eight units, 20 uA
xrlift lift core gnd rsil w=1u l=1455.8u $ 10 kohm, lifts the mirror drain toward the master feed level
xrcore core gnd gnd rsil w=1u l=8741.5u $ 60 kohm, 20 uA at 1.2 V
xrcorezero coregate corezero gnd rppd w=1u l=80u $ 21 kohm, phase margin above 65 degrees
xccore corezero core cap_cmim w=36.8u l=36.8u $ 2 pF, miller around the core units

* buffer tail bias, a copy of the bandgap current
xmtailfeed tailbias coregate vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ two units, 5 uA
xmtailbias tailbias tailbias gnd gnd sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail unit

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

* vsense less 0.5 V less one vbe
* the replica is diode-connected in the chain, so no base current flows through the 50 kohm
xrdrop vsense drop gnd rsil w=1u l=7284.4u $ 50 kohm, 0.5 V at two units
xqsreplica drop drop replica gnd npn13G2 Nx=1 $ detector follower replica
xqsreplicaa replica bleed replicaa gnd npn13G2 Nx=1 $ bleed unit
xrreplicaa replicaa gnd gnd rppd w=1u l=76.9u $ 20 kohm
xqsreplicab replica bleed replicab gnd npn13G2 Nx=1 $ bleed unit
xrreplicab replicab gnd gnd rppd w=1u l=76.9u $ 20 kohm

* thrcm buffer
xmcmtail cmtail tailbias gnd gnd sg13_lv_nmos w=2u l=2u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two tail units, 10 uA
xmcmin cmload thrcm cmtail gnd sg13_hv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ long for gain, wide for a low vgs
xmcmref cmgate replica cmtail gnd sg13_hv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ long for gain, wide for a low vgs
xmcmload cmload cmload vdd vdd sg13_hv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 5 uA unit
xmcmmirror cmgate cmload vdd vdd sg13_hv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 5 uA unit
xmcmout thrcm cmgate vdd vdd sg13_hv_pmos w=16u l=4u ng=1 m=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ two units, 10 uA
xqscmsinka thrcm bleed cmsinka gnd npn13G2 Nx=1 $ bleed unit, output pull-down
xrcmsinka cmsinka gnd gnd rppd w=1u l=76.9u $ 20 kohm
xqscmsinkb thrcm bleed cmsinkb gnd npn13G2 Nx=1 $ bleed unit, output pull-down
xrcmsinkb cmsinkb gnd gnd rppd w=1u l=76.9u $ 20 kohm
xrcmzero cmgate cmzero gnd rppd w=1u l=100u $ 26 kohm, zero near the output pole
xccm cmzero thrcm cap_cmim w=45u l=45u $ 3 pF, stable up to 1.5 pF of load

* thrpk, vcm plus 0.2 V
xmpktail pktail tailbias gnd gnd sg13_lv_nmos w=2u l=2u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two tail units, 10 uA
xmpkin pkload step pktail gnd sg13_hv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ long for gain, wide for a low vgs
xmpkref pkgate vcm pktail gnd sg13_hv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ long for gain, the only load on vcm
xmpkload pkload pkload vdd vdd sg13_hv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 5 uA unit
xmpkmirror pkgate pkload vdd vdd sg13_hv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 5 uA unit
xmpkout thrpk pkgate vdd vdd sg13_hv_pmos w=16u l=4u ng=1 m=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ two units, 10 uA
xrstep thrpk step gnd rsil w=1u l=2913u $ 20 kohm, 0.2 V at two units
xcstep thrpk step cap_cmim w=26u l=26u $ 1 pF, bypasses the resistor's own capacitance in the loop
xqspksinka step bleed pksinka gnd npn13G2 Nx=1 $ bleed unit
xrpksinka pksinka gnd gnd rppd w=1u l=76.9u $ 20 kohm
xqspksinkb step bleed pksinkb gnd npn13G2 Nx=1 $ bleed unit
xrpksinkb pksinkb gnd gnd rppd w=1u l=76.9u $ 20 kohm
xrpkzero pkgate pkzero gnd rppd w=1u l=100u $ 26 kohm, zero near the output pole
xcpk pkzero thrpk cap_cmim w=45u l=45u $ 3 pF, stable up to 1.5 pF of load

* wire estimates
cbleed bleed gnd 20f $ estimate, bleed line to the detectors
cthrcm thrcm gnd 10f $ estimate, local output wiring
cthrpk thrpk gnd 10f $ estimate, local output wiring

.ends reference
