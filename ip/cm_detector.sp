.subckt cm_detector padp padn out bleed vdd gnd

* pad midpoint
xrpadp padp mid gnd rhigh w=1u l=15u $ 22 kohm, about 1 fF on the pad
xrpadn padn mid gnd rhigh w=1u l=15u $ 22 kohm, about 1 fF on the pad
xcmid mid gnd cap_cmim w=36.8u l=36.8u $ 2 pF, averages the data

* follower
xqfollow vdd mid out gnd npn13G2 Nx=1 $ same device as the peak followers

* sink, two bleed units
xrdrop out sinktop gnd rppd w=1u l=153.8u $ 40 kohm, drops 0.4 V so the sinks stay under 1.4 V vce
xqssinka sinktop bleed sinka gnd npn13G2 Nx=1 $ bleed unit
xrsinka sinka gnd gnd rppd w=1u l=76.9u $ 20 kohm
xqssinkb sinktop bleed sinkb gnd npn13G2 Nx=1 $ bleed unit
xrsinkb sinkb gnd gnd rppd w=1u l=76.9u $ 20 kohm

* wire estimates
cpadp padp gnd 0.5f $ estimate, resistor head at the pad
cpadn padn gnd 0.5f $ estimate, resistor head at the pad
cout out gnd 20f $ estimate, line to the reference and the sense switch

.ends cm_detector
