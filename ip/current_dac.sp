.subckt current_dac code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 iref out vdd vddl gnd

* reference diode, 128 units at I(iref)/128
xmcascoderef iref iref mirror gnd sg13_hv_nmos w=1u l=0.5u ng=1 m=128 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode unit, same density
xmmirrorref mirror mirror gnd gnd sg13_lv_nmos w=1u l=30u ng=1 m=128 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror unit, long for matching

* cascode gate line
* a follower drives the cascode gates so that charge coupled from the switching nodes never reaches
* the reference diode, whose gate line has a time constant near 1 us
xmfeedsink feedtail mirror gnd gnd sg13_lv_nmos w=1u l=30u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ eight units, 1.9 uA
xmfeedcascode feed iref feedtail gnd sg13_hv_nmos w=1u l=0.5u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeps the copy below 1.3 V
xmfeeddiode feed feed vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ low saturation voltage
xmfeed top feed vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.2 V of room at cold
xmfollowref top top replica gnd sg13_hv_nmos w=1u l=0.5u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ follower density
xmcascodebias replica replica foot gnd sg13_hv_nmos w=1u l=0.5u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode density
xmmirrorbias foot foot gnd gnd sg13_lv_nmos w=1u l=30u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror density
xmfollow vdd top cascode gnd sg13_hv_nmos w=1u l=0.5u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 32 units, 7.5 uA
xmfollowload cascode cascode followtail gnd sg13_hv_nmos w=1u l=0.5u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ follower density
xmfollowsink followtail mirror gnd gnd sg13_lv_nmos w=1u l=30u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 32 units

* wiring
cmirror mirror gnd 100f $ estimate, gate line across the array
ccascode cascode gnd 50f $ estimate, gate line across the array
cout out gnd 50f $ estimate, output rail across the array

* each bit steers 2^k units to out or to vddl through switches above its cascode, and the switch
* gates swing to vdd, so the switch node stays between vddl and out and no cascode or mirror turns off

* bit 0
xminvn0 codebar0 code0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xminvp0 codebar0 code0 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xmshiftn0 low0 code0 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overpowers the latch at 1.14 V
xmshiftnb0 high0 codebar0 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overpowers the latch at 1.14 V
xmshiftp0 low0 high0 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak latch
xmshiftpb0 high0 low0 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak latch
xmgateonn0 gateon0 low0 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow fall, make before break
xmgateonp0 gateon0 low0 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast rise
xmgateoffn0 gateoff0 high0 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow fall, make before break
xmgateoffp0 gateoff0 high0 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast rise
xmmirror0 tail0 mirror gnd gnd sg13_lv_nmos w=1u l=30u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 mirror unit
xmcascode0 switch0 cascode tail0 gnd sg13_hv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 cascode unit
xmon0 out gateon0 switch0 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one per unit
xmoff0 vddl gateoff0 switch0 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches the output switch

* bit 1
xminvn1 codebar1 code1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xminvp1 codebar1 code1 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xmshiftn1 low1 code1 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overpowers the latch at 1.14 V
xmshiftnb1 high1 codebar1 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overpowers the latch at 1.14 V
xmshiftp1 low1 high1 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak latch
xmshiftpb1 high1 low1 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak latch
xmgateonn1 gateon1 low1 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow fall, make before break
xmgateonp1 gateon1 low1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast rise
xmgateoffn1 gateoff1 high1 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow fall, make before break
xmgateoffp1 gateoff1 high1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast rise
xmmirror1 tail1 mirror gnd gnd sg13_lv_nmos w=1u l=30u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2 mirror units
xmcascode1 switch1 cascode tail1 gnd sg13_hv_nmos w=1u l=0.5u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2 cascode units
xmon1 out gateon1 switch1 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one per unit
xmoff1 vddl gateoff1 switch1 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches the output switch

* bit 2
xminvn2 codebar2 code2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xminvp2 codebar2 code2 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xmshiftn2 low2 code2 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overpowers the latch at 1.14 V
xmshiftnb2 high2 codebar2 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overpowers the latch at 1.14 V
xmshiftp2 low2 high2 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak latch
xmshiftpb2 high2 low2 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak latch
xmgateonn2 gateon2 low2 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow fall, make before break
xmgateonp2 gateon2 low2 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast rise
xmgateoffn2 gateoff2 high2 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow fall, make before break
xmgateoffp2 gateoff2 high2 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast rise
xmmirror2 tail2 mirror gnd gnd sg13_lv_nmos w=1u l=30u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 4 mirror units
xmcascode2 switch2 cascode tail2 gnd sg13_hv_nmos w=1u l=0.5u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 4 cascode units
xmon2 out gateon2 switch2 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one per unit
xmoff2 vddl gateoff2 switch2 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches the output switch

* bit 3
xminvn3 codebar3 code3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xminvp3 codebar3 code3 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xmshiftn3 low3 code3 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overpowers the latch at 1.14 V
xmshiftnb3 high3 codebar3 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overpowers the latch at 1.14 V
xmshiftp3 low3 high3 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak latch
xmshiftpb3 high3 low3 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak latch
xmgateonn3 gateon3 low3 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow fall, make before break
xmgateonp3 gateon3 low3 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast rise
xmgateoffn3 gateoff3 high3 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow fall, make before break
xmgateoffp3 gateoff3 high3 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast rise
xmmirror3 tail3 mirror gnd gnd sg13_lv_nmos w=1u l=30u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 8 mirror units
xmcascode3 switch3 cascode tail3 gnd sg13_hv_nmos w=1u l=0.5u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 8 cascode units
xmon3 out gateon3 switch3 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one per unit
xmoff3 vddl gateoff3 switch3 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches the output switch

* bit 4
xminvn4 codebar4 code4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xminvp4 codebar4 code4 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xmshiftn4 low4 code4 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overpowers the latch at 1.14 V
xmshiftnb4 high4 codebar4 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overpowers the latch at 1.14 V
xmshiftp4 low4 high4 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak latch
xmshiftpb4 high4 low4 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak latch
xmgateonn4 gateon4 low4 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow fall, make before break
xmgateonp4 gateon4 low4 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast rise
xmgateoffn4 gateoff4 high4 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow fall, make before break
xmgateoffp4 gateoff4 high4 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast rise
xmmirror4 tail4 mirror gnd gnd sg13_lv_nmos w=1u l=30u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 16 mirror units
xmcascode4 switch4 cascode tail4 gnd sg13_hv_nmos w=1u l=0.5u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 16 cascode units
xmon4 out gateon4 switch4 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one per unit
xmoff4 vddl gateoff4 switch4 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches the output switch

* bit 5
xminvn5 codebar5 code5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xminvp5 codebar5 code5 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xmshiftn5 low5 code5 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overpowers the latch at 1.14 V
xmshiftnb5 high5 codebar5 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overpowers the latch at 1.14 V
xmshiftp5 low5 high5 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak latch
xmshiftpb5 high5 low5 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak latch
xmgateonn5 gateon5 low5 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow fall, make before break
xmgateonp5 gateon5 low5 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast rise
xmgateoffn5 gateoff5 high5 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow fall, make before break
xmgateoffp5 gateoff5 high5 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast rise
xmmirror5 tail5 mirror gnd gnd sg13_lv_nmos w=1u l=30u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 32 mirror units
xmcascode5 switch5 cascode tail5 gnd sg13_hv_nmos w=1u l=0.5u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 32 cascode units
xmon5 out gateon5 switch5 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one per unit
xmoff5 vddl gateoff5 switch5 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches the output switch

* bit 6
xminvn6 codebar6 code6 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 2 x, drives 64 switches
xminvp6 codebar6 code6 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2 x, drives 64 switches
xmshiftn6 low6 code6 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overpowers the latch at 1.14 V
xmshiftnb6 high6 codebar6 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overpowers the latch at 1.14 V
xmshiftp6 low6 high6 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak latch
xmshiftpb6 high6 low6 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak latch
xmgateonn6 gateon6 low6 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow fall, make before break
xmgateonp6 gateon6 low6 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast rise
xmgateoffn6 gateoff6 high6 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow fall, make before break
xmgateoffp6 gateoff6 high6 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast rise
xmmirror6 tail6 mirror gnd gnd sg13_lv_nmos w=1u l=30u ng=1 m=64 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 64 mirror units
xmcascode6 switch6 cascode tail6 gnd sg13_hv_nmos w=1u l=0.5u ng=1 m=64 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 64 cascode units
xmon6 out gateon6 switch6 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one per unit
xmoff6 vddl gateoff6 switch6 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches the output switch

* bit 7
xminvn7 codebar7 code7 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 4 x, drives 128 switches
xminvp7 codebar7 code7 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 4 x, drives 128 switches
xmshiftn7 low7 code7 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overpowers the latch at 1.14 V
xmshiftnb7 high7 codebar7 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overpowers the latch at 1.14 V
xmshiftp7 low7 high7 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak latch
xmshiftpb7 high7 low7 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak latch
xmgateonn7 gateon7 low7 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow fall, make before break
xmgateonp7 gateon7 low7 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast rise
xmgateoffn7 gateoff7 high7 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow fall, make before break
xmgateoffp7 gateoff7 high7 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast rise
xmmirror7 tail7 mirror gnd gnd sg13_lv_nmos w=1u l=30u ng=1 m=128 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 128 mirror units
xmcascode7 switch7 cascode tail7 gnd sg13_hv_nmos w=1u l=0.5u ng=1 m=128 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 128 cascode units
xmon7 out gateon7 switch7 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one per unit
xmoff7 vddl gateoff7 switch7 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches the output switch

* bit 8
xminvn8 codebar8 code8 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 8 x, drives 256 switches
xminvp8 codebar8 code8 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 8 x, drives 256 switches
xmshiftn8 low8 code8 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overpowers the latch at 1.14 V
xmshiftnb8 high8 codebar8 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overpowers the latch at 1.14 V
xmshiftp8 low8 high8 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak latch
xmshiftpb8 high8 low8 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak latch
xmgateonn8 gateon8 low8 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow fall, make before break
xmgateonp8 gateon8 low8 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast rise
xmgateoffn8 gateoff8 high8 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow fall, make before break
xmgateoffp8 gateoff8 high8 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast rise
xmmirror8 tail8 mirror gnd gnd sg13_lv_nmos w=1u l=30u ng=1 m=256 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 256 mirror units
xmcascode8 switch8 cascode tail8 gnd sg13_hv_nmos w=1u l=0.5u ng=1 m=256 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 256 cascode units
xmon8 out gateon8 switch8 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=256 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one per unit
xmoff8 vddl gateoff8 switch8 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=256 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches the output switch

* bit 9
xminvn9 codebar9 code9 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 16 x, drives 512 switches
xminvp9 codebar9 code9 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 16 x, drives 512 switches
xmshiftn9 low9 code9 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overpowers the latch at 1.14 V
xmshiftnb9 high9 codebar9 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overpowers the latch at 1.14 V
xmshiftp9 low9 high9 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak latch
xmshiftpb9 high9 low9 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak latch
xmgateonn9 gateon9 low9 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow fall, make before break
xmgateonp9 gateon9 low9 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast rise
xmgateoffn9 gateoff9 high9 gnd gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow fall, make before break
xmgateoffp9 gateoff9 high9 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast rise
xmmirror9 tail9 mirror gnd gnd sg13_lv_nmos w=1u l=30u ng=1 m=512 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 512 mirror units
xmcascode9 switch9 cascode tail9 gnd sg13_hv_nmos w=1u l=0.5u ng=1 m=512 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 512 cascode units
xmon9 out gateon9 switch9 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=512 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one per unit
xmoff9 vddl gateoff9 switch9 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 m=512 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches the output switch

.ends current_dac
