.subckt tap_bias in pre0 pre1 pre2 post0 post1 post2 post3 outpre outmain outpost vdd vddl gnd

* input diode
* the units have no cascode, because the output stage references sit near 1.95 V at the cold
* corner and leave them 0.4 V. A wide unit still copies the diode within 1% there.
xmin in in vdd vdd sg13_hv_pmos w=8u l=1u ng=1 m=32 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 32 units, wide for 0.2 V of saturation, also the keeper mirror reference
cwirein in gnd 20f $ estimate, unit gate line

* fixed main units
xmunitmain outmain in vdd vdd sg13_hv_pmos w=8u l=1u ng=1 m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ ten units, never steered

* steered units
* each group steers through transmission gates, because an nmos alone cuts off with its output
* pin above 1.2 V at the cold corner
xmunitpre0 drain_pre0 in vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ one unit
xmtapnpre0 outpre tapon_pre0 drain_pre0 gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small drop at low pins
xmtapppre0 outpre selb_pre0 drain_pre0 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ carries the current at high pins
xmmainnpre0 outmain mainon_pre0 drain_pre0 gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xmtapnpre0
xmmainppre0 outmain sel_pre0 drain_pre0 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xmtapppre0
xmunitpre1 drain_pre1 in vdd vdd sg13_hv_pmos w=8u l=1u ng=1 m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ two units
xmtapnpre1 outpre tapon_pre1 drain_pre1 gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmtapppre1 outpre selb_pre1 drain_pre1 vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmmainnpre1 outmain mainon_pre1 drain_pre1 gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmmainppre1 outmain sel_pre1 drain_pre1 vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmunitpre2 drain_pre2 in vdd vdd sg13_hv_pmos w=8u l=1u ng=1 m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ four units
xmtapnpre2 outpre tapon_pre2 drain_pre2 gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmtapppre2 outpre selb_pre2 drain_pre2 vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmmainnpre2 outmain mainon_pre2 drain_pre2 gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmmainppre2 outmain sel_pre2 drain_pre2 vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units

xmunitpost0 drain_post0 in vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ one unit
xmtapnpost0 outpost tapon_post0 drain_post0 gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmtapppost0 outpost selb_post0 drain_post0 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmmainnpost0 outmain mainon_post0 drain_post0 gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmmainppost0 outmain sel_post0 drain_post0 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmunitpost1 drain_post1 in vdd vdd sg13_hv_pmos w=8u l=1u ng=1 m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ two units
xmtapnpost1 outpost tapon_post1 drain_post1 gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmtapppost1 outpost selb_post1 drain_post1 vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmmainnpost1 outmain mainon_post1 drain_post1 gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmmainppost1 outmain sel_post1 drain_post1 vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmunitpost2 drain_post2 in vdd vdd sg13_hv_pmos w=8u l=1u ng=1 m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ four units
xmtapnpost2 outpost tapon_post2 drain_post2 gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmtapppost2 outpost selb_post2 drain_post2 vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmmainnpost2 outmain mainon_post2 drain_post2 gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmmainppost2 outmain sel_post2 drain_post2 vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmunitpost3 drain_post3 in vdd vdd sg13_hv_pmos w=8u l=1u ng=1 m=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ eight units
xmtapnpost3 outpost tapon_post3 drain_post3 gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmtapppost3 outpost selb_post3 drain_post3 vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmmainnpost3 outmain mainon_post3 drain_post3 gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units
xmmainppost3 outmain sel_post3 drain_post3 vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with the units

* outputs
cwirepre outpre gnd 10f $ estimate, route to the output stage
cwiremain outmain gnd 10f $ estimate, route to the output stage
cwirepost outpost gnd 10f $ estimate, route to the output stage

* code level shifters
* each gate turns on from a fast shifter edge and off from a slow one, so a group always
* reaches its new output before it leaves the old one
* the code inverters are hv devices on vddl, because a fast code edge kicks bar beyond the
* rails through the inverter itself, and an lv inverter there reached 1.30 V at the fast corner
xminvppre0 bar_pre0 pre0 vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, static
xminvnpre0 bar_pre0 pre0 gnd gnd sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, static
xmsetbpre0 selb_pre0 pre0 gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ beats xmholdb at vddl 1.14 V
xmsetpre0 sel_pre0 bar_pre0 gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ beats xmhold at vddl 1.14 V
xmholdbpre0 selb_pre0 sel_pre0 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak
xmholdpre0 sel_pre0 selb_pre0 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak
xmtaponnpre0 tapon_pre0 selb_pre0 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small load on the shifter
xmtaponppre0 tapon_pre0 selb_pre0 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small load on the shifter
xmmainonnpre0 mainon_pre0 sel_pre0 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small load on the shifter
xmmainonppre0 mainon_pre0 sel_pre0 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small load on the shifter

xminvppre1 bar_pre1 pre1 vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as in pre0
xminvnpre1 bar_pre1 pre1 gnd gnd sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as in pre0
xmsetbpre1 selb_pre1 pre1 gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as in pre0
xmsetpre1 sel_pre1 bar_pre1 gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as in pre0
xmholdbpre1 selb_pre1 sel_pre1 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as in pre0
xmholdpre1 sel_pre1 selb_pre1 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as in pre0
xmtaponnpre1 tapon_pre1 selb_pre1 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as in pre0
xmtaponppre1 tapon_pre1 selb_pre1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as in pre0
xmmainonnpre1 mainon_pre1 sel_pre1 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as in pre0
xmmainonppre1 mainon_pre1 sel_pre1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as in pre0

xminvppre2 bar_pre2 pre2 vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as in pre0
xminvnpre2 bar_pre2 pre2 gnd gnd sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as in pre0
xmsetbpre2 selb_pre2 pre2 gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as in pre0
xmsetpre2 sel_pre2 bar_pre2 gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as in pre0
xmholdbpre2 selb_pre2 sel_pre2 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as in pre0
xmholdpre2 sel_pre2 selb_pre2 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as in pre0
xmtaponnpre2 tapon_pre2 selb_pre2 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as in pre0
xmtaponppre2 tapon_pre2 selb_pre2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as in pre0
xmmainonnpre2 mainon_pre2 sel_pre2 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as in pre0
xmmainonppre2 mainon_pre2 sel_pre2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as in pre0

xminvppost0 bar_post0 post0 vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as in pre0
xminvnpost0 bar_post0 post0 gnd gnd sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as in pre0
xmsetbpost0 selb_post0 post0 gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as in pre0
xmsetpost0 sel_post0 bar_post0 gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as in pre0
xmholdbpost0 selb_post0 sel_post0 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as in pre0
xmholdpost0 sel_post0 selb_post0 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as in pre0
xmtaponnpost0 tapon_post0 selb_post0 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as in pre0
xmtaponppost0 tapon_post0 selb_post0 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as in pre0
xmmainonnpost0 mainon_post0 sel_post0 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as in pre0
xmmainonppost0 mainon_post0 sel_post0 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as in pre0

xminvppost1 bar_post1 post1 vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as in pre0
xminvnpost1 bar_post1 post1 gnd gnd sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as in pre0
xmsetbpost1 selb_post1 post1 gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as in pre0
xmsetpost1 sel_post1 bar_post1 gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as in pre0
xmholdbpost1 selb_post1 sel_post1 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as in pre0
xmholdpost1 sel_post1 selb_post1 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as in pre0
xmtaponnpost1 tapon_post1 selb_post1 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as in pre0
xmtaponppost1 tapon_post1 selb_post1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as in pre0
xmmainonnpost1 mainon_post1 sel_post1 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as in pre0
xmmainonppost1 mainon_post1 sel_post1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as in pre0

xminvppost2 bar_post2 post2 vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as in pre0
xminvnpost2 bar_post2 post2 gnd gnd sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as in pre0
xmsetbpost2 selb_post2 post2 gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as in pre0
xmsetpost2 sel_post2 bar_post2 gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as in pre0
xmholdbpost2 selb_post2 sel_post2 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as in pre0
xmholdpost2 sel_post2 selb_post2 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as in pre0
xmtaponnpost2 tapon_post2 selb_post2 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as in pre0
xmtaponppost2 tapon_post2 selb_post2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as in pre0
xmmainonnpost2 mainon_post2 sel_post2 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as in pre0
xmmainonppost2 mainon_post2 sel_post2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as in pre0

xminvppost3 bar_post3 post3 vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as in pre0
xminvnpost3 bar_post3 post3 gnd gnd sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as in pre0
xmsetbpost3 selb_post3 post3 gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as in pre0
xmsetpost3 sel_post3 bar_post3 gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as in pre0
xmholdbpost3 selb_post3 sel_post3 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as in pre0
xmholdpost3 sel_post3 selb_post3 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as in pre0
xmtaponnpost3 tapon_post3 selb_post3 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as in pre0
xmtaponppost3 tapon_post3 selb_post3 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as in pre0
xmmainonnpost3 mainon_post3 sel_post3 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as in pre0
xmmainonppost3 mainon_post3 sel_post3 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as in pre0

.ends tap_bias
