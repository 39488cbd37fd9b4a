.subckt cml_divider ckp ckn oip oin oqp oqn bias vdd gnd

* clock followers
xqfp vdd ckp ckpf gnd npn13G2 Nx=1
xqfn vdd ckn cknf gnd npn13G2 Nx=1
xrfp ckpf gnd gnd rppd w=1u l=17.6u
xrfn cknf gnd gnd rppd w=1u l=17.6u

* i latch, tracks oq inverted while ck is high
xrip vdd oip gnd rppd w=2u l=1.27u
xrin vdd oin gnd rppd w=2u l=1.27u
xqitp oip oqp itrack gnd npn13G2 Nx=1
xqitn oin oqn itrack gnd npn13G2 Nx=1
xqihp oip oin ihold gnd npn13G2 Nx=1
xqihn oin oip ihold gnd npn13G2 Nx=1
xqict itrack ckpf itail gnd npn13G2 Nx=1
xqich ihold cknf itail gnd npn13G2 Nx=1
xmit itail bias gnd gnd sg13_lv_nmos w=4u l=0.5u m=15 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* q latch, tracks oi while ck is low
xrqp vdd oqp gnd rppd w=2u l=1.62u
xrqn vdd oqn gnd rppd w=2u l=1.66u
xqqtp oqn oip qtrack gnd npn13G2 Nx=1
xqqtn oqp oin qtrack gnd npn13G2 Nx=1
xqqhp oqp oqn qhold gnd npn13G2 Nx=1
xqqhn oqn oqp qhold gnd npn13G2 Nx=1
xqqct qtrack cknf qtail gnd npn13G2 Nx=1
xqqch qhold ckpf qtail gnd npn13G2 Nx=1
xmqt qtail bias gnd gnd sg13_lv_nmos w=4u l=0.5u m=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output routes, estimate
cwip oip gnd 40f
cwin oin gnd 40f
cwqp oqp gnd 40f
cwqn oqn gnd 40f
.ends cml_divider
