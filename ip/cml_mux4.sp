.subckt cml_mux4 d0p d0n d1p d1n d2p d2n d3p d3n ckip ckin ckqp ckqn outp outn bias vdd gnd

* output loads
xrloadp vdd outp gnd rppd w=2.25u l=1.464u $ 200 ohm, 0.3 V at 1.5 mA
xrloadn vdd outn gnd rppd w=2.25u l=1.464u $ 200 ohm, 0.3 V at 1.5 mA

* data pairs
xqd0p outn d0p emitter0 gnd npn13G2 Nx=1 $ smallest device, least load on the outputs
xqd0n outp d0n emitter0 gnd npn13G2 Nx=1 $ smallest device, least load on the outputs
xqd1p outn d1p emitter1 gnd npn13G2 Nx=1 $ smallest device, least load on the outputs
xqd1n outp d1n emitter1 gnd npn13G2 Nx=1 $ smallest device, least load on the outputs
xqd2p outn d2p emitter2 gnd npn13G2 Nx=1 $ smallest device, least load on the outputs
xqd2n outp d2n emitter2 gnd npn13G2 Nx=1 $ smallest device, least load on the outputs
xqd3p outn d3p emitter3 gnd npn13G2 Nx=1 $ smallest device, least load on the outputs
xqd3n outp d3n emitter3 gnd npn13G2 Nx=1 $ smallest device, least load on the outputs

* slot steering
xqtail0 emitter0 select0 tail gnd npn13G2 Nx=2 $ two emitters keep the drop in re small at 1.5 mA
xqtail1 emitter1 select1 tail gnd npn13G2 Nx=2 $ two emitters keep the drop in re small at 1.5 mA
xqtail2 emitter2 select2 tail gnd npn13G2 Nx=2 $ two emitters keep the drop in re small at 1.5 mA
xqtail3 emitter3 select3 tail gnd npn13G2 Nx=2 $ two emitters keep the drop in re small at 1.5 mA

* tail sink
* an npn mirror sinks the tail instead of 20 unit sinks, whose 32 fF of drain capacitance on the
* tail node gave a glitch of 12% of the swing at each slot boundary
xqstail tail tail_base tail_emitter gnd npn13G2 Nx=2 $ 1.5 mA, 6 fF on the tail
xrtail tail_emitter gnd gnd rppd w=4u l=1.79u $ 134 ohm, 0.2 V leaves 0.34 V on the sink at cold

* tail reference
xmref reference bias gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit
xrdrop mirror_gate reference gnd rppd w=1u l=15.206u $ 4 kohm keeps the unit drain under 1.2 V
xmpdiode mirror_gate mirror_gate vdd vdd sg13_hv_pmos w=20u l=1u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u $ 100 uA at 1.2 V gate drive
xmpmirror tail_base mirror_gate vdd vdd sg13_hv_pmos w=40u l=1u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.72u $ twice the diode, 200 uA
xqsref tail_base tail_base reference_emitter gnd npn13G2 Nx=1 $ 200 uA
xrreference reference_emitter gnd gnd rppd w=1u l=4.566u $ 1.25 kohm, 0.25 V sets about 7.5 times 200 uA in the tail

* select followers
xqf0 vdd phase0 select0 gnd npn13G2 Nx=1 $ smallest device
xqf1 vdd phase1 select1 gnd npn13G2 Nx=1 $ smallest device
xqf2 vdd phase2 select2 gnd npn13G2 Nx=1 $ smallest device
xqf3 vdd phase3 select3 gnd npn13G2 Nx=1 $ smallest device
xrf0 select0 gnd gnd rppd w=0.5u l=30.866u $ 16 kohm, 0.1 mA sets the falling select edge
xrf1 select1 gnd gnd rppd w=0.5u l=30.866u $ 16 kohm, 0.1 mA sets the falling select edge
xrf2 select2 gnd gnd rppd w=0.5u l=30.866u $ 16 kohm, 0.1 mA sets the falling select edge
xrf3 select3 gnd gnd rppd w=0.5u l=30.866u $ 16 kohm, 0.1 mA sets the falling select edge

* phase combiner
* phase k carries one unit for each of I and Q that is on the wrong side for slot k, so the
* select of the open slot sits one unit above its two neighbours and two above the fourth
xrc0 vdd phase0 gnd rppd w=1u l=1.536u $ 467 ohm, 0.14 V per 0.3 mA unit
xrc1 vdd phase1 gnd rppd w=1u l=1.536u $ 467 ohm, 0.14 V per 0.3 mA unit
xrc2 vdd phase2 gnd rppd w=1u l=1.536u $ 467 ohm, 0.14 V per 0.3 mA unit
xrc3 vdd phase3 gnd rppd w=1u l=1.536u $ 467 ohm, 0.14 V per 0.3 mA unit
xqci0 phase0 ckin common_i gnd npn13G2 Nx=1 $ smallest device, 0.3 mA
xqci1 phase1 ckin common_i gnd npn13G2 Nx=1 $ smallest device, 0.3 mA
xqci2 phase2 ckip common_i gnd npn13G2 Nx=1 $ smallest device, 0.3 mA
xqci3 phase3 ckip common_i gnd npn13G2 Nx=1 $ smallest device, 0.3 mA
xqcq0 phase0 ckqp common_q gnd npn13G2 Nx=1 $ smallest device, 0.3 mA
xqcq1 phase1 ckqn common_q gnd npn13G2 Nx=1 $ smallest device, 0.3 mA
xqcq2 phase2 ckqn common_q gnd npn13G2 Nx=1 $ smallest device, 0.3 mA
xqcq3 phase3 ckqp common_q gnd npn13G2 Nx=1 $ smallest device, 0.3 mA
xqdropi common_i common_i sink_i gnd npn13G2 Nx=1 $ one vbe keeps the sink drain under 1.2 V
xqdropq common_q common_q sink_q gnd npn13G2 Nx=1 $ one vbe keeps the sink drain under 1.2 V
xmsinki sink_i bias gnd gnd sg13_lv_nmos w=24u l=0.5u ng=6 as=5.44p ad=4.08p ps=34.72u pd=26.04u $ six units
xmsinkq sink_q bias gnd gnd sg13_lv_nmos w=24u l=0.5u ng=6 as=5.44p ad=4.08p ps=34.72u pd=26.04u $ six units

* crossing charge
* the combiner sinks dip at every clock crossing, as the tail does, and these plates pass that dip
* to the tail emitter, so the tail sink draws the charge that the tail and the newly selected
* emitter give up at a slot boundary instead of taking it from the loads
xcinji sink_i tail_emitter cap_cmim w=4.7u l=4.7u $ 33 fF cancels about half the glitch
xcinjq sink_q tail_emitter cap_cmim w=4.7u l=4.7u $ 33 fF cancels about half the glitch

* wire estimates
cwoutp outp gnd 10f $ estimate, route to the next cell
cwoutn outn gnd 10f $ estimate, route to the next cell
cwtail tail gnd 3f $ estimate
cwphase0 phase0 gnd 2f $ estimate
cwphase1 phase1 gnd 2f $ estimate
cwphase2 phase2 gnd 2f $ estimate
cwphase3 phase3 gnd 2f $ estimate
cwselect0 select0 gnd 2f $ estimate
cwselect1 select1 gnd 2f $ estimate
cwselect2 select2 gnd 2f $ estimate
cwselect3 select3 gnd 2f $ estimate
cwemitter0 emitter0 gnd 1f $ estimate
cwemitter1 emitter1 gnd 1f $ estimate
cwemitter2 emitter2 gnd 1f $ estimate
cwemitter3 emitter3 gnd 1f $ estimate
.ends cml_mux4
