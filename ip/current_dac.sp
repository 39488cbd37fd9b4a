.subckt current_dac code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 iref out vdd vddl gnd

* reference
* iref runs through a diode-connected npn into a short reference diode; the npn lifts the
* follower base one vbe above the reference, so the follower returns the gate line to the
* reference level without a loop
xqshift iref iref reference gnd npn13G2 Nx=1 $ one emitter at I(iref)
xmreference reference reference gnd gnd sg13_lv_nmos w=1.208u l=3.5u ng=8 as=0.252p ad=0.252p ps=4.7u pd=4.7u $ 128 LSB, a quarter of the unit length so the diode settles in a few ns

* gate line follower
xqgate cascode iref gate gnd npn13G2 Nx=8 $ eight emitters at eight times I(iref), same density as xqshift
xmpull gate gate gnd gnd sg13_lv_nmos w=9.664u l=3.5u ng=64 as=1.86p ad=1.86p ps=34.4u pd=34.4u $ eight reference diodes, so the follower current tracks I(iref)

* cascode gate line
* one vbe under vdd; the follower collector sits here too, which keeps its vce under 1.6 V
xqdrop vdd vdd cascode gnd npn13G2 Nx=2 $ low impedance for the cascode gates
xrbleed cascode gnd gnd rppd w=0.5u l=150u $ 80 kohm, keeps the drop device on without iref

* wiring
cgate gate gnd 100f $ estimate, gate line across the array
cout out gnd 50f $ estimate, output rail across the array
ciref iref gnd 10f $ estimate, pin wiring

* level shifters
* each bit drives a latch at vdd; high is the code and low its complement
xminvn0 codebar0 code0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xminvp0 codebar0 code0 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xmshiftn0 low0 code0 gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ overpowers the latch at 1.14 V
xmshiftnb0 high0 codebar0 gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ overpowers the latch at 1.14 V
xmshiftp0 low0 high0 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ latch
xmshiftpb0 high0 low0 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ latch, fast enough rise at the slow corner
xminvn1 codebar1 code1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xminvp1 codebar1 code1 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xmshiftn1 low1 code1 gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ overpowers the latch at 1.14 V
xmshiftnb1 high1 codebar1 gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ overpowers the latch at 1.14 V
xmshiftp1 low1 high1 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ latch, fast enough rise at the slow corner
xmshiftpb1 high1 low1 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ latch, fast enough rise at the slow corner
xminvn2 codebar2 code2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xminvp2 codebar2 code2 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xmshiftn2 low2 code2 gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ overpowers the latch at 1.14 V
xmshiftnb2 high2 codebar2 gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ overpowers the latch at 1.14 V
xmshiftp2 low2 high2 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ latch, fast enough rise at the slow corner
xmshiftpb2 high2 low2 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ latch, fast enough rise at the slow corner
xminvn3 codebar3 code3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xminvp3 codebar3 code3 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xmshiftn3 low3 code3 gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ overpowers the latch at 1.14 V
xmshiftnb3 high3 codebar3 gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ overpowers the latch at 1.14 V
xmshiftp3 low3 high3 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ latch, fast enough rise at the slow corner
xmshiftpb3 high3 low3 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ latch, fast enough rise at the slow corner
xminvn4 codebar4 code4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xminvp4 codebar4 code4 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xmshiftn4 low4 code4 gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ overpowers the latch at 1.14 V
xmshiftnb4 high4 codebar4 gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ overpowers the latch at 1.14 V
xmshiftp4 low4 high4 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ latch, fast enough rise at the slow corner
xmshiftpb4 high4 low4 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ latch, fast enough rise at the slow corner
xminvn5 codebar5 code5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xminvp5 codebar5 code5 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xmshiftn5 low5 code5 gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ overpowers the latch at 1.14 V
xmshiftnb5 high5 codebar5 gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ overpowers the latch at 1.14 V
xmshiftp5 low5 high5 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ latch, fast enough rise at the slow corner
xmshiftpb5 high5 low5 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ latch, fast enough rise at the slow corner
xminvn6 codebar6 code6 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xminvp6 codebar6 code6 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xmshiftn6 low6 code6 gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ overpowers the latch at 1.14 V
xmshiftnb6 high6 codebar6 gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ overpowers the latch at 1.14 V
xmshiftp6 low6 high6 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ latch, fast enough rise at the slow corner
xmshiftpb6 high6 low6 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ latch, fast enough rise at the slow corner
xminvn7 codebar7 code7 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xminvp7 codebar7 code7 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xmshiftn7 low7 code7 gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ overpowers the latch at 1.14 V
xmshiftnb7 high7 codebar7 gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ overpowers the latch at 1.14 V
xmshiftp7 low7 high7 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ latch, fast enough rise at the slow corner
xmshiftpb7 high7 low7 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ latch, fast enough rise at the slow corner
xminvn8 codebar8 code8 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xminvp8 codebar8 code8 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xmshiftn8 low8 code8 gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ overpowers the latch at 1.14 V
xmshiftnb8 high8 codebar8 gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ overpowers the latch at 1.14 V
xmshiftp8 low8 high8 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ latch, fast enough rise at the slow corner
xmshiftpb8 high8 low8 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ latch, fast enough rise at the slow corner
xminvn9 codebar9 code9 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xminvp9 codebar9 code9 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xmshiftn9 low9 code9 gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ overpowers the latch at 1.14 V
xmshiftnb9 high9 codebar9 gnd gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ overpowers the latch at 1.14 V
xmshiftp9 low9 high9 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ latch, fast enough rise at the slow corner
xmshiftpb9 high9 low9 vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ latch, fast enough rise at the slow corner

* thermometer predecode
* h1 to h3 are the code of bits 9 and 8 at least 1, 2, 3 and l1 to l3 the same for bits 7 and 6
xmh1na h1 low9 h1_mid gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xmh1nb h1_mid low8 gnd gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xmh1pa h1 low9 vdd vdd sg13_hv_pmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ decode
xmh1pb h1 low8 vdd vdd sg13_hv_pmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ decode
xmh1bna h1b high9 gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xmh1bnb h1b high8 gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xmh1bpa h1b high9 h1b_mid vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmh1bpb h1b_mid high8 vdd vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmh3na h3 low9 gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xmh3nb h3 low8 gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xmh3pa h3 low9 h3_mid vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmh3pb h3_mid low8 vdd vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmh3bna h3b high9 h3b_mid gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xmh3bnb h3b_mid high8 gnd gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xmh3bpa h3b high9 vdd vdd sg13_hv_pmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ decode
xmh3bpb h3b high8 vdd vdd sg13_hv_pmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ decode
xml1na l1 low7 l1_mid gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xml1nb l1_mid low6 gnd gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xml1pa l1 low7 vdd vdd sg13_hv_pmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ decode
xml1pb l1 low6 vdd vdd sg13_hv_pmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ decode
xml1bna l1b high7 gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xml1bnb l1b high6 gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xml1bpa l1b high7 l1b_mid vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xml1bpb l1b_mid high6 vdd vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xml3na l3 low7 gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xml3nb l3 low6 gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xml3pa l3 low7 l3_mid vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xml3pb l3_mid low6 vdd vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xml3bna l3b high7 l3b_mid gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xml3bnb l3b_mid high6 gnd gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xml3bpa l3b high7 vdd vdd sg13_hv_pmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ decode
xml3bpb l3b high6 vdd vdd sg13_hv_pmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ decode

* segment decode
* segment j is on when bits 9 to 6 read j or more; segments 4, 8 and 12 take h1, bit 9 and h3
xmt1bna off1 h1 gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xmt1bnb off1 l1 gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xmt1bpa off1 h1 t1b_mid vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmt1bpb t1b_mid l1 vdd vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmt1na on1 h1b t1_mid gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xmt1nb t1_mid l1b gnd gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xmt1pa on1 h1b vdd vdd sg13_hv_pmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ decode
xmt1pb on1 l1b vdd vdd sg13_hv_pmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ decode
xmt2bna off2 h1 gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xmt2bnb off2 high7 gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xmt2bpa off2 h1 t2b_mid vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmt2bpb t2b_mid high7 vdd vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmt2na on2 h1b t2_mid gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xmt2nb t2_mid low7 gnd gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xmt2pa on2 h1b vdd vdd sg13_hv_pmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ decode
xmt2pb on2 low7 vdd vdd sg13_hv_pmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ decode
xmt3bna off3 h1 gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xmt3bnb off3 l3 gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xmt3bpa off3 h1 t3b_mid vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmt3bpb t3b_mid l3 vdd vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmt3na on3 h1b t3_mid gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xmt3nb t3_mid l3b gnd gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xmt3pa on3 h1b vdd vdd sg13_hv_pmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ decode
xmt3pb on3 l3b vdd vdd sg13_hv_pmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ decode
xmt5bna off5 h1 t5b_mid gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xmt5bnb t5b_mid l1 gnd gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xmt5bnc off5 high9 gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xmt5bpc off5 high9 t5b_top vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmt5bpa t5b_top h1 vdd vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmt5bpb t5b_top l1 vdd vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmt5n on5 off5 gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xmt5p on5 off5 vdd vdd sg13_hv_pmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ decode
xmt6bna off6 h1 t6b_mid gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xmt6bnb t6b_mid high7 gnd gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xmt6bnc off6 high9 gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xmt6bpc off6 high9 t6b_top vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmt6bpa t6b_top h1 vdd vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmt6bpb t6b_top high7 vdd vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmt6n on6 off6 gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xmt6p on6 off6 vdd vdd sg13_hv_pmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ decode
xmt7bna off7 h1 t7b_mid gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xmt7bnb t7b_mid l3 gnd gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xmt7bnc off7 high9 gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xmt7bpc off7 high9 t7b_top vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmt7bpa t7b_top h1 vdd vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmt7bpb t7b_top l3 vdd vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmt7n on7 off7 gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xmt7p on7 off7 vdd vdd sg13_hv_pmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ decode
xmt9bna off9 high9 t9b_mid gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xmt9bnb t9b_mid l1 gnd gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xmt9bnc off9 h3 gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xmt9bpc off9 h3 t9b_top vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmt9bpa t9b_top high9 vdd vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmt9bpb t9b_top l1 vdd vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmt9n on9 off9 gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xmt9p on9 off9 vdd vdd sg13_hv_pmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ decode
xmt10bna off10 high9 t10b_mid gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xmt10bnb t10b_mid high7 gnd gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xmt10bnc off10 h3 gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xmt10bpc off10 h3 t10b_top vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmt10bpa t10b_top high9 vdd vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmt10bpb t10b_top high7 vdd vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmt10n on10 off10 gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xmt10p on10 off10 vdd vdd sg13_hv_pmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ decode
xmt11bna off11 high9 t11b_mid gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xmt11bnb t11b_mid l3 gnd gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xmt11bnc off11 h3 gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xmt11bpc off11 h3 t11b_top vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmt11bpa t11b_top high9 vdd vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmt11bpb t11b_top l3 vdd vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmt11n on11 off11 gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xmt11p on11 off11 vdd vdd sg13_hv_pmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ decode
xmt13bna off13 h3 t13b_mid gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xmt13bnb t13b_mid l1 gnd gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xmt13bpa off13 h3 vdd vdd sg13_hv_pmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ decode
xmt13bpb off13 l1 vdd vdd sg13_hv_pmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ decode
xmt13na on13 h3b gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xmt13nb on13 l1b gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xmt13pa on13 h3b t13_mid vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmt13pb t13_mid l1b vdd vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmt14bna off14 h3 t14b_mid gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xmt14bnb t14b_mid high7 gnd gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xmt14bpa off14 h3 vdd vdd sg13_hv_pmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ decode
xmt14bpb off14 high7 vdd vdd sg13_hv_pmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ decode
xmt14na on14 h3b gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xmt14nb on14 low7 gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xmt14pa on14 h3b t14_mid vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmt14pb t14_mid low7 vdd vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmt15bna off15 h3 t15b_mid gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xmt15bnb t15b_mid l3 gnd gnd sg13_hv_nmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ series pair, twice the width
xmt15bpa off15 h3 vdd vdd sg13_hv_pmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ decode
xmt15bpb off15 l3 vdd vdd sg13_hv_pmos w=1.4u l=0.45u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ decode
xmt15na on15 h3b gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xmt15nb on15 l3b gnd gnd sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ decode
xmt15pa on15 h3b t15_mid vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width
xmt15pb t15_mid l3b vdd vdd sg13_hv_pmos w=2.8u l=0.45u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u $ series pair, twice the width

* steering
* every branch is a unit, a cascode and a pair of switches to out and to vdd; the switch gates
* swing to vdd, so the switch node stays near vdd - vgs whichever side conducts

* bits 0 to 2, split from one 8 LSB cell
xmmirrorlow split gate gnd gnd sg13_lv_nmos w=0.151u l=7u ng=1 as=0.0513p ad=0.0513p ps=0.982u pd=0.982u $ 8 LSB
xmcascodeb2 switchb2 cascode split gnd sg13_hv_nmos w=4u l=4u ng=4 as=0.91p ad=0.91p ps=6.82u pd=6.82u $ 4 of 8, long for matching in weak inversion
xmonb2 out high2 switchb2 gnd sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small gate load
xmoffb2 vdd low2 switchb2 gnd sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches the output switch
xmcascodeb1 switchb1 cascode split gnd sg13_hv_nmos w=2u l=4u ng=2 as=0.53p ad=0.53p ps=4.06u pd=4.06u $ 2 of 8
xmonb1 out high1 switchb1 gnd sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small gate load
xmoffb1 vdd low1 switchb1 gnd sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches the output switch
xmcascodeb0 switchb0 cascode split gnd sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 of 8
xmonb0 out high0 switchb0 gnd sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small gate load
xmoffb0 vdd low0 switchb0 gnd sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches the output switch
xmcascodespare vdd cascode split gnd sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ last eighth, always to vdd

* bits 3 to 5
xmmirrorb3 tailb3 gate gnd gnd sg13_lv_nmos w=0.151u l=7u ng=1 as=0.0513p ad=0.0513p ps=0.982u pd=0.982u $ 8 LSB, 1 cells
xmcascodeb3 switchb3 cascode tailb3 gnd sg13_hv_nmos w=0.75u l=0.45u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ wide, low vgs leaves the unit its vdsat
xmonb3 out high3 switchb3 gnd sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small gate load
xmoffb3 vdd low3 switchb3 gnd sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches the output switch
xmmirrorb4 tailb4 gate gnd gnd sg13_lv_nmos w=0.302u l=7u ng=2 as=0.08p ad=0.08p ps=1.51u pd=1.51u $ 16 LSB
xmcascodeb4 switchb4 cascode tailb4 gnd sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ scaled with the unit
xmonb4 out high4 switchb4 gnd sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small gate load
xmoffb4 vdd low4 switchb4 gnd sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches the output switch
xmmirrorb5 tailb5 gate gnd gnd sg13_lv_nmos w=0.604u l=7u ng=4 as=0.137p ad=0.137p ps=2.58u pd=2.58u $ 32 LSB
xmcascodeb5 switchb5 cascode tailb5 gnd sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ scaled with the unit
xmonb5 out high5 switchb5 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small gate load
xmoffb5 vdd low5 switchb5 gnd sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches the output switch

* segments
xmmirrors1 tails1 gate gnd gnd sg13_lv_nmos w=1.208u l=7u ng=8 as=0.252p ad=0.252p ps=4.7u pd=4.7u $ 64 LSB, 8 cells
xmcascodes1 switchs1 cascode tails1 gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ wide, low vgs leaves the unit its vdsat
xmons1 out on1 switchs1 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small gate load
xmoffs1 vdd off1 switchs1 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the output switch
xmmirrors2 tails2 gate gnd gnd sg13_lv_nmos w=1.208u l=7u ng=8 as=0.252p ad=0.252p ps=4.7u pd=4.7u $ 64 LSB
xmcascodes2 switchs2 cascode tails2 gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ scaled with the unit
xmons2 out on2 switchs2 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small gate load
xmoffs2 vdd off2 switchs2 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the output switch
xmmirrors3 tails3 gate gnd gnd sg13_lv_nmos w=1.208u l=7u ng=8 as=0.252p ad=0.252p ps=4.7u pd=4.7u $ 64 LSB
xmcascodes3 switchs3 cascode tails3 gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ scaled with the unit
xmons3 out on3 switchs3 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small gate load
xmoffs3 vdd off3 switchs3 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the output switch
xmmirrors4 tails4 gate gnd gnd sg13_lv_nmos w=1.208u l=7u ng=8 as=0.252p ad=0.252p ps=4.7u pd=4.7u $ 64 LSB
xmcascodes4 switchs4 cascode tails4 gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ scaled with the unit
xmons4 out h1 switchs4 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small gate load
xmoffs4 vdd h1b switchs4 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the output switch
xmmirrors5 tails5 gate gnd gnd sg13_lv_nmos w=1.208u l=7u ng=8 as=0.252p ad=0.252p ps=4.7u pd=4.7u $ 64 LSB
xmcascodes5 switchs5 cascode tails5 gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ scaled with the unit
xmons5 out on5 switchs5 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small gate load
xmoffs5 vdd off5 switchs5 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the output switch
xmmirrors6 tails6 gate gnd gnd sg13_lv_nmos w=1.208u l=7u ng=8 as=0.252p ad=0.252p ps=4.7u pd=4.7u $ 64 LSB
xmcascodes6 switchs6 cascode tails6 gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ scaled with the unit
xmons6 out on6 switchs6 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small gate load
xmoffs6 vdd off6 switchs6 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the output switch
xmmirrors7 tails7 gate gnd gnd sg13_lv_nmos w=1.208u l=7u ng=8 as=0.252p ad=0.252p ps=4.7u pd=4.7u $ 64 LSB
xmcascodes7 switchs7 cascode tails7 gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ scaled with the unit
xmons7 out on7 switchs7 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small gate load
xmoffs7 vdd off7 switchs7 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the output switch
xmmirrors8 tails8 gate gnd gnd sg13_lv_nmos w=1.208u l=7u ng=8 as=0.252p ad=0.252p ps=4.7u pd=4.7u $ 64 LSB
xmcascodes8 switchs8 cascode tails8 gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ scaled with the unit
xmons8 out high9 switchs8 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small gate load
xmoffs8 vdd low9 switchs8 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the output switch
xmmirrors9 tails9 gate gnd gnd sg13_lv_nmos w=1.208u l=7u ng=8 as=0.252p ad=0.252p ps=4.7u pd=4.7u $ 64 LSB
xmcascodes9 switchs9 cascode tails9 gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ scaled with the unit
xmons9 out on9 switchs9 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small gate load
xmoffs9 vdd off9 switchs9 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the output switch
xmmirrors10 tails10 gate gnd gnd sg13_lv_nmos w=1.208u l=7u ng=8 as=0.252p ad=0.252p ps=4.7u pd=4.7u $ 64 LSB
xmcascodes10 switchs10 cascode tails10 gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ scaled with the unit
xmons10 out on10 switchs10 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small gate load
xmoffs10 vdd off10 switchs10 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the output switch
xmmirrors11 tails11 gate gnd gnd sg13_lv_nmos w=1.208u l=7u ng=8 as=0.252p ad=0.252p ps=4.7u pd=4.7u $ 64 LSB
xmcascodes11 switchs11 cascode tails11 gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ scaled with the unit
xmons11 out on11 switchs11 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small gate load
xmoffs11 vdd off11 switchs11 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the output switch
xmmirrors12 tails12 gate gnd gnd sg13_lv_nmos w=1.208u l=7u ng=8 as=0.252p ad=0.252p ps=4.7u pd=4.7u $ 64 LSB
xmcascodes12 switchs12 cascode tails12 gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ scaled with the unit
xmons12 out h3 switchs12 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small gate load
xmoffs12 vdd h3b switchs12 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the output switch
xmmirrors13 tails13 gate gnd gnd sg13_lv_nmos w=1.208u l=7u ng=8 as=0.252p ad=0.252p ps=4.7u pd=4.7u $ 64 LSB
xmcascodes13 switchs13 cascode tails13 gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ scaled with the unit
xmons13 out on13 switchs13 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small gate load
xmoffs13 vdd off13 switchs13 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the output switch
xmmirrors14 tails14 gate gnd gnd sg13_lv_nmos w=1.208u l=7u ng=8 as=0.252p ad=0.252p ps=4.7u pd=4.7u $ 64 LSB
xmcascodes14 switchs14 cascode tails14 gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ scaled with the unit
xmons14 out on14 switchs14 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small gate load
xmoffs14 vdd off14 switchs14 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the output switch
xmmirrors15 tails15 gate gnd gnd sg13_lv_nmos w=1.208u l=7u ng=8 as=0.252p ad=0.252p ps=4.7u pd=4.7u $ 64 LSB
xmcascodes15 switchs15 cascode tails15 gnd sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ scaled with the unit
xmons15 out on15 switchs15 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small gate load
xmoffs15 vdd off15 switchs15 gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the output switch

.ends current_dac
