.subckt bandgap vbg vdd gnd

* brokaw core
xqsunit mirror base tail gnd npn13G2 Nx=1 $ 20 uA, one emitter
xqsbank drive base emitter gnd npn13G2 Nx=1 m=8 $ eight unit emitters for the vbe difference
xrdelta emitter tail gnd rppd w=1u l=10.3u $ 2.7 kohm, 20 uA from the vbe difference
xrtail tail gnd gnd rppd w=1u l=27.5u $ 7.2 kohm, sets the ptat share for a flat output

* collector mirror
xmmirror mirror mirror vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ vsg near 1.2 V keeps the core vce under 1.6 V
xmcopy drive mirror vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ matches the mirror

* output stage and divider
xmout vbg drive vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ same density as the mirror, so drive sits near the mirror gate
xrtop vbg base gnd rhigh w=1u l=5.75u $ 8.3 kohm, lifts the 1.04 V core to 1.2 V
xrbottom base gnd gnd rhigh w=1u l=37.2u $ 52.9 kohm, 20 uA

* miller compensation
xrzero drive zero gnd rppd w=1u l=90u $ 23.3 kohm, zero below the output pole
xccomp zero vbg cap_cmim w=18.4u l=18.4u $ 0.5 pF, 10 to 17 MHz crossover, small tracking error on the supply ramp

* start-up
* the pull-down shares the mirror gate, so it is strong only while the core is nearly off, and the
* kick mirrors its surplus over the sense copy. a kick switched fully on by each deep undershoot
* held the loop in a limit cycle after fast supply steps
xmsense start mirror vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ copy of the core current, far above the pull-down
xmpull start mirror gnd gnd sg13_hv_nmos w=1u l=15u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, 0.6 to 3.6 uA with the core running
xmlimit start start vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ kick mirror input
xmkick vbg start vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ eight times the surplus, up to 12 uA on the supply ramp

* wire estimates
cbase base gnd 10f $ estimate, core base wiring
cdrive drive gnd 5f $ estimate, drive node wiring

.ends bandgap
