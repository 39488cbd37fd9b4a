.subckt cml_to_cmos inp inn out vdd vddl gnd

* input followers
xqfp vdd inp followp gnd npn13G2 Nx=1 $ smallest device, 70 uA
xqfn vdd inn follown gnd npn13G2 Nx=1 $ smallest device, 70 uA
xrfp followp gnd gnd rppd w=0.5u l=38.9u $ 20 kohm, enough pull-down for the pair's base
xrfn follown gnd gnd rppd w=0.5u l=38.9u $ 20 kohm, enough pull-down for the pair's base

* gain pair
xqpairp collectn followp tail gnd npn13G2 Nx=1 $ smallest device, 0.45 mA
xqpairn collectp follown tail gnd npn13G2 Nx=1 $ smallest device, 0.45 mA
xrloadp vdd collectp gnd rppd w=1u l=7.47u $ 2 kohm, 0.9 V swing at 0.45 mA
xrloadn vdd collectn gnd rppd w=1u l=7.47u $ 2 kohm, 0.9 V swing at 0.45 mA

* tail mirror
* the swing follows vdd less one Vbe over the same resistor type, so it stays near 0.9 V and the
* pair keeps 0.4 V Vce at the hot corner, where its tail sits highest
xrref vdd ref gnd rppd w=0.5u l=65.4u $ 33 kohm, 50 uA
xqsref ref ref gnd gnd npn13G2 Nx=1 $ smallest device, 50 uA
xqstail tail ref gnd gnd npn13G2 Nx=9 $ nine emitters, nine times the reference

* coupling to the first inverter
* the first gate is AC coupled and biased at the inverter's own trip point, so the CMOS clock
* settles within about 5 ns of the first input edges and rests near mid-rail without a clock
xccouple collectn gate cap_cmim w=6.32u l=6.32u $ 60 fF, passes 0.85 of the swing
xcdummy collectp gnd cap_cmim w=2.58u l=2.58u $ 10 fF, matches the coupled load
xrbias trip gate gnd rppd w=0.5u l=19.5u $ 10 kohm, 0.7 ns with the coupling cap

* trip point replica
xmtripp trip trip vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half the first inverter
xmtripn trip trip gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half the first inverter
xctrip trip gnd cap_cmim w=8.16u l=8.16u $ 100 fF, holds trip against the gate swing

* inverter chain
xmfirstp first gate vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ small gate load on the coupling cap
xmfirstn first gate gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small gate load on the coupling cap
xmsecondp second first vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ fan-out two
xmsecondn second first gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fan-out two
xmoutp out second vddl vddl sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 20 fF in under 60 ps, slow corner
xmoutn out second gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 20 fF in under 60 ps, slow corner

* wire estimates
cwirep collectp gnd 3f $ estimate, collector to the dummy plate
cwiren collectn gnd 3f $ estimate, collector to the coupling plate
cwiregate gate gnd 2f $ estimate, plate to the first inverter

.ends cml_to_cmos
