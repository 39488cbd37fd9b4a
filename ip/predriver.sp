.subckt predriver inp inn outp outn bias vdd gnd

* input level shift
* a compensated divider lowers the input by 0.25 V instead of a follower's 0.9 V, so that the
* tail keeps room for its cascode at the cold corner
xrshiftp inp basep gnd rppd w=1u l=7.4u $ 2 kohm, 0.25 V drop at 0.12 mA
xrshiftn inn basen gnd rppd w=1u l=7.4u $ 2 kohm, 0.25 V drop at 0.12 mA
xcshiftp inp basep cap_cmim w=8u l=8u $ 97 fF, matches the divider to the pair input
xcshiftn inn basen cap_cmim w=8u l=8u $ 97 fF, matches the divider to the pair input
xrdropp basep gnd gnd rppd w=0.5u l=32u $ 17 kohm, 0.2 ns divider time constant
xrdropn basen gnd gnd rppd w=0.5u l=32u $ 17 kohm, 0.2 ns divider time constant

* gain stage
xqgainp coln basep tail gnd npn13G2 Nx=1 $ smallest device, 0.8 mA
xqgainn colp basen tail gnd npn13G2 Nx=1 $ smallest device, 0.8 mA
xrloadp vdd colp gnd rppd w=2u l=3.5u $ 490 ohm, 0.39 V at 0.8 mA
xrloadn vdd coln gnd rppd w=2u l=3.5u $ 490 ohm, 0.39 V at 0.8 mA

* tail under an npn cascode
* the cascode hides the drain capacitance of the unit sinks from the tail, whose dip at each
* crossing would otherwise pull a third of the tail current through the loads as a glitch
xqstail tail cascode sinktop gnd npn13G2 Nx=1 $ smallest device, 0.8 mA
xmtail sinktop bias gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1 m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ eight units
xrcasup vdd cascode gnd rhigh w=0.5u l=15.5u $ 46 kohm over 62 kohm, 23 uA
xrcasdown cascode gnd gnd rhigh w=0.5u l=20.8u $ 46 kohm over 62 kohm, 23 uA
xccas cascode gnd cap_cmim w=11.5u l=11.5u $ 200 fF holds the cascode base through each crossing

* output followers
xqfollowp vdd colp outp gnd npn13G2 Nx=4 $ 0.25 mA per emitter, vbe 0.89 V at the cold corner
xqfollown vdd coln outn gnd npn13G2 Nx=4 $ matches xqfollowp
xrpullp outp gnd gnd rppd w=2u l=12.5u $ 1.64 kohm, 1 mA sets the falling edge
xrpulln outn gnd gnd rppd w=2u l=12.5u $ matches xrpullp

* wire estimates
cwcolp colp gnd 3f
cwcoln coln gnd 3f
cwoutp outp gnd 10f
cwoutn outn gnd 10f
.ends predriver
