.subckt cml_dff dp dn ckp ckn qp qn bias vdd gnd

* clock followers
xqfp vdd ckp ckpf gnd npn13G2 Nx=1
xqfn vdd ckn cknf gnd npn13G2 Nx=1
xrfp ckpf gnd gnd rppd w=1u l={lf}
xrfn cknf gnd gnd rppd w=1u l={lf}

* master latch, transparent while ck is low
xrmp vdd mp gnd rppd w=2u l={lm}
xrmn vdd mn gnd rppd w=2u l={lm}
xqmdp mn dp md gnd npn13G2 Nx=1
xqmdn mp dn md gnd npn13G2 Nx=1
xqmhp mn mp mh gnd npn13G2 Nx=1
xqmhn mp mn mh gnd npn13G2 Nx=1
xqmcd md cknf mt gnd npn13G2 Nx=1
xqmch mh ckpf mt gnd npn13G2 Nx=1
xrmbd md mt gnd rhigh w=0.5u l={lb}
xrmbh mh mt gnd rhigh w=0.5u l={lb}
xmmt mt bias gnd gnd sg13_lv_nmos w=4u l=0.5u m={nm} as=1.36p ad=1.36p ps=8.68u pd=8.68u

* slave latch, transparent while ck is high
xrsp vdd sp gnd rppd w=2u l={lm}
xrsn vdd sn gnd rppd w=2u l={lm}
xqldp sn mp ld gnd npn13G2 Nx=1
xqldn sp mn ld gnd npn13G2 Nx=1
xqlhp sn sp lh gnd npn13G2 Nx=1
xqlhn sp sn lh gnd npn13G2 Nx=1
xqlcd ld ckpf lt gnd npn13G2 Nx=1
xqlch lh cknf lt gnd npn13G2 Nx=1
xrlbd ld lt gnd rhigh w=0.5u l={lb}
xrlbh lh lt gnd rhigh w=0.5u l={lb}
xmlt lt bias gnd gnd sg13_lv_nmos w=4u l=0.5u m={nm} as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output buffer
xrop vdd qp gnd rppd w=4u l={lo}
xron vdd qn gnd rppd w=4u l={lo}
xqop qn sp oe gnd npn13G2 Nx=1
xqon qp sn oe gnd npn13G2 Nx=1
xrod oe od gnd rppd w=2u l={ld}
xmot od bias gnd gnd sg13_lv_nmos w=4u l=0.5u m={no} as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output route to three cml_mux4, estimate
cqp qp gnd 30f
cqn qn gnd 30f

.ends cml_dff
