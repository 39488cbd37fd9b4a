.subckt cml_mux4 d0p d0n d1p d1n d2p d2n d3p d3n ckip ckin ckqp ckqn outp outn bias vdd gnd

* output loads
xrlp vdd outp gnd rppd w=3u l=1.465u
xrln vdd outn gnd rppd w=3u l=1.465u

* data pairs
xqd0p outn d0p emitter0 gnd npn13G2 Nx=1
xqd0n outp d0n emitter0 gnd npn13G2 Nx=1
xqd1p outn d1p emitter1 gnd npn13G2 Nx=1
xqd1n outp d1n emitter1 gnd npn13G2 Nx=1
xqd2p outn d2p emitter2 gnd npn13G2 Nx=1
xqd2n outp d2n emitter2 gnd npn13G2 Nx=1
xqd3p outn d3p emitter3 gnd npn13G2 Nx=1
xqd3n outp d3n emitter3 gnd npn13G2 Nx=1

* keep-alive pairs
xqk0p outp d0p keep0 gnd npn13G2 Nx=1
xqk0n outn d0n keep0 gnd npn13G2 Nx=1
xqk1p outp d1p keep1 gnd npn13G2 Nx=1
xqk1n outn d1n keep1 gnd npn13G2 Nx=1
xqk2p outp d2p keep2 gnd npn13G2 Nx=1
xqk2n outn d2n keep2 gnd npn13G2 Nx=1
xqk3p outp d3p keep3 gnd npn13G2 Nx=1
xqk3n outn d3n keep3 gnd npn13G2 Nx=1
xrk0 keep0 gnd gnd rppd w=0.5u l=30u
xrk1 keep1 gnd gnd rppd w=0.5u l=30u
xrk2 keep2 gnd gnd rppd w=0.5u l=30u
xrk3 keep3 gnd gnd rppd w=0.5u l=30u
xre0 emitter0 gnd gnd rppd w=0.5u l=30u
xre1 emitter1 gnd gnd rppd w=0.5u l=30u
xre2 emitter2 gnd gnd rppd w=0.5u l=30u
xre3 emitter3 gnd gnd rppd w=0.5u l=30u

* slot selector
xqs0 emitter0 select0 tail gnd npn13G2 Nx=2
xqs1 emitter1 select1 tail gnd npn13G2 Nx=2
xqs2 emitter2 select2 tail gnd npn13G2 Nx=2
xqs3 emitter3 select3 tail gnd npn13G2 Nx=2
xmtail tail bias gnd gnd sg13_lv_nmos w=80u l=0.5u ng=20 as=14.96p ad=13.6p ps=95.48u pd=86.8u

* select followers
xqf0 vdd phase0 select0 gnd npn13G2 Nx=1
xqf1 vdd phase1 select1 gnd npn13G2 Nx=1
xqf2 vdd phase2 select2 gnd npn13G2 Nx=1
xqf3 vdd phase3 select3 gnd npn13G2 Nx=1
xrf0 select0 gnd gnd rppd w=0.5u l=30u
xrf1 select1 gnd gnd rppd w=0.5u l=30u
xrf2 select2 gnd gnd rppd w=0.5u l=30u
xrf3 select3 gnd gnd rppd w=0.5u l=30u

* phase combiner
xrc0 vdd phase0 gnd rppd w=1u l=2.63u
xrc1 vdd phase1 gnd rppd w=1u l=2.63u
xrc2 vdd phase2 gnd rppd w=1u l=2.63u
xrc3 vdd phase3 gnd rppd w=1u l=2.63u
xqci0 phase0 ckin itail gnd npn13G2 Nx=1
xqci1 phase1 ckin itail gnd npn13G2 Nx=1
xqci2 phase2 ckip itail gnd npn13G2 Nx=1
xqci3 phase3 ckip itail gnd npn13G2 Nx=1
xqcq0 phase0 ckqp qtail gnd npn13G2 Nx=1
xqcq1 phase1 ckqn qtail gnd npn13G2 Nx=1
xqcq2 phase2 ckqn qtail gnd npn13G2 Nx=1
xqcq3 phase3 ckqp qtail gnd npn13G2 Nx=1
xqli itail itail ishift gnd npn13G2 Nx=1
xqlq qtail qtail qshift gnd npn13G2 Nx=1
xmi ishift bias gnd gnd sg13_lv_nmos w=4u l=0.5u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmq qshift bias gnd gnd sg13_lv_nmos w=4u l=0.5u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire estimates
cwp outp gnd 10f
cwn outn gnd 10f
.ends cml_mux4
