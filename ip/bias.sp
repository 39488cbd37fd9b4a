.subckt bias iref on tail idacm idacb vdd gnd

* enable
* on swings only to 1.2 V, so a resistor pulls the inverted input to vdd and two hv inverters
* restore both polarities with firm edges
xmsense sense on gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds sense below 40 mV at 1.14 V on
xrsense vdd sense gnd rhigh w=0.5u l=184u $ 500 kohm, 5 uA while on
xmenablep enable sense vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small load on sense
xmenablen enable sense gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small load on sense
xmoffp off enable vdd vdd sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ drives the switch gates in 0.2 ns
xmoffn off enable gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the switch gates in 0.2 ns

* release delays
* the follower supply comes on about 1 ns after the base is released and iref about 1 ns after
* that, so the follower already conducts when its collector rises and the loop is closed when
* iref arrives, which keeps iref from winding the compensation capacitor up at the enable edge
xrslow off slow gnd rppd w=0.5u l=9.6u $ 5 kohm
xcslow slow gnd cap_cmim w=11.5u l=11.5u $ 200 fF, 1 ns, holds the switch gate through current peaks
xrlater slow later gnd rppd w=0.5u l=9.6u $ 5 kohm
xclater later gnd cap_cmim w=11.5u l=11.5u $ 200 fF, 1 ns

* replica sink and its cascode
xmreplica replica tail gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit sink
xmcascode iref base replica gnd sg13_hv_nmos w=40u l=0.45u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ wide, replica drain near 0.5 V
xmirefoff iref later gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ parks iref near gnd while off

* level shift up to the follower base
xmfeed feed off vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ switch, small drop at 0.1 mA
xrfeed feed base gnd rppd w=0.5u l=22u $ 11.4 kohm, 0.1 mA lifts the base at 0.7 V/ns
xmshift spill iref base base sg13_lv_pmos w=40u l=0.13u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ wide, small gate drop leaves the cascode room
xmspill spill spill gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit, keeps the shift vds near one vbe
xmbaseoff base off gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds the follower off
* a dc operating point with iref already flowing otherwise settles with iref tens of volts high
xqsclamp iref iref base gnd npn13G2 Nx=1 $ smallest device, reverse biased in use

* tail follower
* the base is driven from the shift source, a low impedance, so the follower is held as a
* signal device below 2.0 V, which it nears only at the enable edge and while iref is absent
xmtop top slow vdd vdd sg13_hv_pmos w=40u l=0.45u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ switch, passes the charging peaks
xqdrop top top collector gnd npn13G2 Nx=2 $ one vbe below vdd
xqfollow collector base tail gnd npn13G2 Nx=2 $ 2 mA peaks while the tail line charges
xmcollectoroff collector off gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ idle follower at zero vce
xrbleed collector tail gnd rppd w=0.5u l=105u $ 55 kohm, keeps 20 uA in the drop device
xrpull tail gnd gnd rppd w=2u l=12.3u $ 1.6 kohm, about 0.35 mA

* loop compensation
xrzero iref zero gnd rppd w=1u l=10u $ 2.6 kohm, zero near the tail pole
xczero zero gnd cap_cmim w=9u l=9u $ 125 fF

* dac reference copy
xmcopy copy tail gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches the replica
xmcopycascode mirror base copy gnd sg13_hv_nmos w=40u l=0.45u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ matches the replica cascode
xmmirror mirror mirror vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ ten units of 10 uA, high vsg near the output vsd
xmidacm idacm mirror vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three units
xmidacb idacb mirror vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit
xmmirroroff mirror enable vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ shuts the dac outputs

* wire estimates
ctail tail gnd 50f $ estimate, local tail wiring
ciref iref gnd 10f $ estimate, pin wiring

.ends bias
