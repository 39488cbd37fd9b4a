.subckt tspc_divider clk q qb vddl gnd

* first stage
xmtrackp tracktop state vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtrackc track clk tracktop vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtrackn track state gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second stage
xmchargep charge clk vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmchargen charge track chargefoot gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmchargec chargefoot clk gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* third stage
xmstatep state charge vddl vddl sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmstatec state clk statefoot gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmstaten statefoot charge gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* q buffer
xmdrive1p drive1 state vddl vddl sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmdrive1n drive1 state gnd gnd sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xmdrive2p drive2 drive1 vddl vddl sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmdrive2n drive2 drive1 gnd gnd sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmqp q drive2 vddl vddl sg13_lv_pmos w=6u l=0.13u ng=1 m=4 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmqn q drive2 gnd gnd sg13_lv_nmos w=3u l=0.13u ng=1 m=4 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* qb buffer
xmqbp qb drive1 vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmqbn qb drive1 gnd gnd sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u

.ends tspc_divider
