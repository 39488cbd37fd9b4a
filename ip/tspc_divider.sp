.subckt tspc_divider clk q qb vddl gnd

* input stage, open while clk is low
* nothing may load tracktop: it floats at vddl while state is high, and when state falls in the
* high phase its charge flows into track and discharges the precharged stage falsely
xmtrackc tracktop clk vddl vddl sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ a whole low phase to settle, small clock kick
xmtrackp track state tracktop vddl sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ charges track well inside a low phase at slow
xmtrackn track state gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ clears track once state has risen

* precharged stage
* xmholdp and the state keeper give charge and state a path in DC, without which the operating
* point of three dividers in a chain does not converge at the cold corner
xmchargep charge clk vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ a whole low phase to precharge, small clock kick
xmchargen charge track chargefoot gnd sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ fast discharge, its gate and source damp the kicks on track and chargefoot
xmchargec chargefoot clk gnd gnd sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ discharge speed against the kick on chargefoot
xmholdp charge state vddl vddl sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, gives way to the discharge

* output stage
xmstatep state charge vddl vddl sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ speeds the two-step rise
xmstatec state clk statefoot gnd sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ slows the one-step fall to match, equal q delays
xmstaten statefoot charge gnd gnd sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ matches xmstatec
xmkeepp state drive1 vddl vddl sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, gives way to the toggle
xmkeepn state drive1 gnd gnd sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, gives way to the toggle

* q buffer for 300 fF
xmdrive1p drive1 state vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak side, slows the early q rise
xmdrive1n drive1 state gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ strong side, its load holds state against kicks
xmdrive2p drive2 drive1 vddl vddl sg13_lv_pmos w=23u l=0.13u ng=1 as=7.82p ad=7.82p ps=46.68u pd=46.68u $ fanout 4, strong side for the late q fall
xmdrive2n drive2 drive1 gnd gnd sg13_lv_nmos w=11u l=0.13u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ fanout 4
xmqp q drive2 vddl vddl sg13_lv_pmos w=8u l=0.13u ng=1 m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 80 ps rise into 300 fF at slow, limited by the drive2 edge
xmqn q drive2 gnd gnd sg13_lv_nmos w=4.8u l=0.13u ng=1 m=10 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ 80 ps fall into 300 fF at slow

* qb buffer
xmqbp qb drive1 vddl vddl sg13_lv_pmos w=0.85u l=0.13u ng=1 as=0.289p ad=0.289p ps=2.38u pd=2.38u $ one stage against two, crosses with q at 300 fF
xmqbn qb drive1 gnd gnd sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ crosses with q at 300 fF

* wire estimates
cwireclk clk gnd 2f $ estimate, clock route to four gates
cwirestate state gnd 1f $ estimate, local
cwiredrive1 drive1 gnd 2f $ estimate, route to both buffers
cwiredrive2 drive2 gnd 4f $ estimate, route along the output fingers
cwireq q gnd 5f $ estimate, output fingers and pin
cwireqb qb gnd 2f $ estimate, output pin

.ends tspc_divider
