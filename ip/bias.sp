.subckt bias iref on tail idacm idacb vdd gnd

* reference
* iref runs through a diode-connected npn into one unit sink wired as a diode; the npn lifts
* the follower base one vbe above the reference, so the follower puts the tail line back at the
* reference level without a loop
xqshift iref iref reference gnd npn13G2 Nx=1 $ one emitter at 100 uA
xmreference reference reference gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit sink

* tail follower
xqtail top iref tail gnd npn13G2 Nx=4 $ four emitters at four times I(iref), same density as xqshift
xmpull tail tail gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four unit sinks, the follower current tracks I(iref)
xqdrop vdd vdd top gnd npn13G2 Nx=4 $ one vbe under vdd keeps the follower vce under 1.6 V
xrbleed top gnd gnd rppd w=0.5u l=150u $ 80 kohm, keeps the drop device on while off

* dac references
xmcopy copy tail gnd gnd sg13_lv_nmos w=2.3u l=0.5u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u $ half a unit sink, wider for its lower vds and narrower width
xmcopycascode mirror iref copy gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gate one vbe over the reference, so the copy drain tracks it
xmmirror mirror mirror vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ five units of 10 uA
xmidacm idacm mirror vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three units
xmidacb idacb mirror vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit

* enable
* on swings only to 1.2 V, so a resistor pulls the inverted input to vdd
xmsense sense on gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds sense below 40 mV at 1.14 V on
xrsense vdd sense gnd rhigh w=0.5u l=184u $ 500 kohm, 5 uA while on
xmenablep enable sense vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small load on sense
xmenablen enable sense gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small load on sense
xmirefoff iref sense gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ parks iref near gnd while off
xmtailoff tail sense gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ empties the tail line
xmmirroroff mirror enable vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ shuts the dac outputs

* wiring
ctail tail gnd 50f $ estimate, local tail wiring
ciref iref gnd 10f $ estimate, pin wiring

.ends bias
