.subckt cmos_to_cml d outp outn bias vdd vddl gnd

* complement
* the pmos gate is slowed through 1 kohm and the tail carries a plate, because a fast edge on d
* otherwise kicks db beyond 1.32 V from the far rail at the fast corner, through the pmos
* gate-drain capacitance and through the tail swing at each crossing
xminvp db dslow vddl vddl sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ sets the db rise, balances the two delays
xminvn db d gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pulls db down early, cutting the kick short
xrslow d dslow gnd rppd w=1u l=3.8u $ 1 kohm, about 7 ps on the pmos gate

* switch pair and tail
xmswd emittern d tail gnd sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ tail above 0.35 V at 0.3 mA, cold
xmswdb emitterp db tail gnd sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ matches xmswd
xmtail tail bias gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1 m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ three units, 0.3 mA
xctail tail gnd cap_cmim w=5u l=5u $ 38 fF, holds the tail while both gates are low

* cascodes
xqcp outp cascode emitterp gnd npn13G2 Nx=1 $ smallest device, least output capacitance
xqcn outn cascode emittern gnd npn13G2 Nx=1 $ smallest device, least output capacitance

* emitter hold
* the switch gates kick the emitter of the off cascode upward through the switch's gate-drain
* capacitance, so each emitter carries a plate and a bleed that keep it below 1.2 V
xrbleedp emitterp gnd gnd rhigh w=0.5u l=33.7u $ 100 kohm, about 10 uA
xrbleedn emittern gnd gnd rhigh w=0.5u l=33.7u $ 100 kohm, about 10 uA
xcemitp emitterp gnd cap_cmim w=3.6u l=3.6u $ 20 fF, halves the kick
xcemitn emittern gnd cap_cmim w=3.6u l=3.6u $ 20 fF, halves the kick

* cascode base
* the base sits at 0.27 vdd plus 1.5 vbe, which puts the emitters near 1.05 V at every corner,
* below the lv limit and within 1.6 V of vdd
xrtop vdd cascode gnd rhigh w=0.5u l=12.07u $ 36 kohm, about 20 uA
xqsd1 cascode cascode middle gnd npn13G2 Nx=1 $ smallest device
xqsd2 middle middle foot gnd npn13G2 Nx=1 $ smallest device
xrfoot foot gnd gnd rhigh w=0.5u l=4.27u $ 13 kohm, sets the vdd share
xcbase cascode gnd cap_cmim w=7u l=7u $ 75 fF, holds the base through the edges

* loads
xrloadp vdd outp gnd rppd w=2u l=7.69u $ 1.03 kohm, 0.3 V at 0.3 mA
xrloadn vdd outn gnd rppd w=2u l=7.69u $ 1.03 kohm, 0.3 V at 0.3 mA

* wire estimates
cwirep outp gnd 3f $ estimate, local output wiring
cwiren outn gnd 3f $ estimate, local output wiring

.ends cmos_to_cml
