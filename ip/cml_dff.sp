.subckt cml_dff dp dn ckp ckn qp qn bias vdd gnd

* clock followers
xqfp vdd ckp ckpf gnd npn13G2 Nx=1 $ smallest device, 0.3 mA
xqfn vdd ckn cknf gnd npn13G2 Nx=1 $ smallest device, 0.3 mA
xrfp ckpf gnd gnd rppd w=1u l=20u $ 5.3 kohm for 0.3 mA
xrfn cknf gnd gnd rppd w=1u l=20u $ 5.3 kohm for 0.3 mA

* master latch, transparent while ck is low
xrmp vdd mp gnd rppd w=2u l=3.6u $ 500 ohm, 0.2 V at 0.4 mA
xrmn vdd mn gnd rppd w=2u l=3.6u $ 500 ohm, 0.2 V at 0.4 mA
xqmdp mn dp md gnd npn13G2 Nx=1 $ smallest device
xqmdn mp dn md gnd npn13G2 Nx=1 $ smallest device
xqmhp mn mp mh gnd npn13G2 Nx=1 $ smallest device
xqmhn mp mn mh gnd npn13G2 Nx=1 $ smallest device
xqmcd md cknf mt gnd npn13G2 Nx=1 $ smallest device
xqmch mh ckpf mt gnd npn13G2 Nx=1 $ smallest device
xmmt mt bias gnd gnd sg13_lv_nmos w=4u l=0.5u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.4 mA

* slave latch, transparent while ck is high
xrsp vdd sp gnd rppd w=2u l=2.7u $ 390 ohm, 0.2 V at 0.5 mA
xrsn vdd sn gnd rppd w=2u l=2.7u $ 390 ohm, 0.2 V at 0.5 mA
xqldp sn mp ld gnd npn13G2 Nx=1 $ smallest device
xqldn sp mn ld gnd npn13G2 Nx=1 $ smallest device
xqlhp sn sp lh gnd npn13G2 Nx=1 $ smallest device
xqlhn sp sn lh gnd npn13G2 Nx=1 $ smallest device
xqlcd ld ckpf lt gnd npn13G2 Nx=1 $ smallest device
xqlch lh cknf lt gnd npn13G2 Nx=1 $ smallest device
xmlt lt bias gnd gnd sg13_lv_nmos w=4u l=0.5u m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.5 mA

* a pair whose clock transistor is off keeps a base at vdd and a collector at the low level,
* so it is bled with about 55 uA to hold its vce above 0.4 V at 105 C
xrmbd md mt gnd rppd w=0.5u l=30u $ 15.7 kohm, small against the 0.4 mA tail
xrmbh mh mt gnd rppd w=0.5u l=30u $ 15.7 kohm, small against the 0.4 mA tail
xrlbd ld lt gnd rppd w=0.5u l=30u $ 15.7 kohm, small against the 0.5 mA tail
xrlbh lh lt gnd rppd w=0.5u l=30u $ 15.7 kohm, small against the 0.5 mA tail

* output buffer
* the latches swing only 0.2 V for the same vce reason, and this pair restores 0.3 V
xrop vdd qp gnd rppd w=3u l=3.2u $ 300 ohm, 0.3 V at 1.0 mA
xron vdd qn gnd rppd w=3u l=3.2u $ 300 ohm, 0.3 V at 1.0 mA
xqop qn sp oe gnd npn13G2 Nx=1 $ smallest device, least output capacitance
xqon qp sn oe gnd npn13G2 Nx=1 $ smallest device, least output capacitance
xrod oe od gnd rppd w=2u l=5.5u $ drops 0.75 V so the sink stays below 1.2 V when hot
xmot od bias gnd gnd sg13_lv_nmos w=4u l=0.5u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1.0 mA

* wire estimates
cckpf ckpf gnd 5f
ccknf cknf gnd 5f
cmp mp gnd 3f
cmn mn gnd 3f
csp sp gnd 3f
csn sn gnd 3f
cqp qp gnd 30f $ route to the three quarter-rate muxes
cqn qn gnd 30f $ route to the three quarter-rate muxes

.ends cml_dff
