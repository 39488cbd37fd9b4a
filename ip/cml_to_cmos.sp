.subckt cml_to_cmos inp inn out vdd vddl gnd

* input followers
xqfp vdd inp followp gnd npn13G2 Nx=1 $ smallest device, 70 uA
xqfn vdd inn follown gnd npn13G2 Nx=1 $ smallest device, 70 uA
xrfp followp gnd gnd rppd w=0.5u l=38.9u $ 20 kohm, enough pull-down for the pair's base
xrfn follown gnd gnd rppd w=0.5u l=38.9u $ 20 kohm, enough pull-down for the pair's base

* gain pair
* the clamps hold the swing to one Vbe, which is largest at -40 C where the first inverter needs
* it and smallest at 105 C where the tail sits highest, so the pair keeps 0.7 V Vce
xqpairp collectn followp tail gnd npn13G2 Nx=1 $ smallest device, 0.5 mA
xqpairn collectp follown tail gnd npn13G2 Nx=1 $ smallest device, 0.5 mA
xrloadp vdd collectp gnd rppd w=1u l=7.47u $ 2 kohm, 1 V at 0.5 mA, past the clamp
xrloadn vdd collectn gnd rppd w=1u l=7.47u $ 2 kohm, 1 V at 0.5 mA, past the clamp
xqclampp vdd vdd collectp gnd npn13G2 Nx=1 $ smallest device, 75 uA
xqclampn vdd vdd collectn gnd npn13G2 Nx=1 $ smallest device, 75 uA

* tail mirror
xrref vdd ref gnd rppd w=0.5u l=65.4u $ 33 kohm, 50 uA
xqsref ref ref gnd gnd npn13G2 Nx=1 $ smallest device, 50 uA
xqstail tail ref gnd gnd npn13G2 Nx=10 $ ten emitters, ten times the reference

* coupling to the first inverter
* the first gate is AC coupled and biased at the inverter's own trip point, so the duty settles
* within 5 ns of the first input edges, or 10 ns at the cold corner. Without an input clock the
* first inverter idles at its trip point and the block draws up to 1.9 mA from vddl
xccouple collectn gate cap_cmim w=6.32u l=6.32u $ 60 fF, passes 0.85 of the swing
xcdummy collectp gnd cap_cmim w=2.58u l=2.58u $ 10 fF, matches the coupled load
xrbias trip gate gnd rppd w=0.5u l=19.5u $ 10 kohm, 0.7 ns with the coupling cap

* trip point replica
xmtripp trip trip vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ first inverter scaled to four fifths
xmtripn trip trip gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ first inverter scaled to four fifths
xctrip trip gnd cap_cmim w=8.16u l=8.16u $ 100 fF, holds trip against the gate swing

* first inverter
xmfirstp first gate vddl vddl sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ slowed so the driver gates stay below 1.32 V at the fast corner
xmfirstn first gate gnd gnd sg13_lv_nmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u $ slowed so the driver gates stay below 1.32 V at the fast corner

* output gate drivers
* the output pMOS gate rises late and the nMOS gate rises early, so the output nMOS takes the
* node before the pMOS lets go. Driven from one node, out overshoots vddl by 70 mV at the fast
* corner, past the lv limit
xmpdrivep pgate first vddl vddl sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ slow rise of the pMOS gate
xmpdriven pgate first gnd gnd sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ fall sets the output rise
xmndrivep ngate first vddl vddl sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ fast rise of the nMOS gate
xmndriven ngate first gnd gnd sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ slow fall of the nMOS gate

* output
xmoutp out pgate vddl vddl sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 20 fF in under 60 ps, slow corner
xmoutn out ngate gnd gnd sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 20 fF in under 60 ps, slow corner

* wire estimates
cwirep collectp gnd 3f $ estimate, collector to the dummy plate
cwiren collectn gnd 3f $ estimate, collector to the coupling plate
cwiregate gate gnd 2f $ estimate, plate to the first inverter

.ends cml_to_cmos
