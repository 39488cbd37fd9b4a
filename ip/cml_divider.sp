.subckt cml_divider ckp ckn oip oin oqp oqn bias vdd gnd

* clock followers
xqfp vdd ckp ckpf gnd npn13G2 Nx=1 $ smallest device, 0.25 mA
xqfn vdd ckn cknf gnd npn13G2 Nx=1 $ smallest device, 0.25 mA
xrfp ckpf gnd gnd rppd w=1u l=24u $ 6.3 kohm, 0.25 mA
xrfn cknf gnd gnd rppd w=1u l=24u $ 6.3 kohm, 0.25 mA

* i latch, tracks oq inverted while ck is high
* each pair bleeds 0.14 mA to gnd, which holds an idle pair's emitter one Vbe below its high
* base and keeps its devices above 0.4 V Vce
* the keep pair sends an equal bleed to the opposite output, so that the idle track pair's bleed
* moves only the common mode
xrip vdd oip gnd rppd w=2u l=1.597u $ 242 ohm, 0.29 V at 1.2 mA
xrin vdd oin gnd rppd w=2u l=1.597u $ 242 ohm, 0.29 V at 1.2 mA
xqitp oip oqp itrack gnd npn13G2 Nx=1 $ smallest device, 1.2 mA
xqitn oin oqn itrack gnd npn13G2 Nx=1 $ smallest device, 1.2 mA
xqikp oin oqp ikeep gnd npn13G2 Nx=1 $ smallest device, bleed only
xqikn oip oqn ikeep gnd npn13G2 Nx=1 $ smallest device, bleed only
xqihp oip oin ihold gnd npn13G2 Nx=1 $ smallest device, 1.2 mA
xqihn oin oip ihold gnd npn13G2 Nx=1 $ smallest device, 1.2 mA
xqict itrack ckpf itail gnd npn13G2 Nx=1 $ smallest device, 1.1 mA
xqich ihold cknf itail gnd npn13G2 Nx=1 $ smallest device, 1.1 mA
xrit itrack gnd gnd rppd w=0.5u l=23.7u $ 12.3 kohm, 0.14 mA
xrik ikeep gnd gnd rppd w=0.5u l=23.7u $ 12.3 kohm, 0.14 mA
xrih ihold gnd gnd rppd w=0.5u l=23.7u $ 12.3 kohm, 0.14 mA
xrid itail gnd gnd rppd w=0.5u l=14.3u $ 7.5 kohm keeps the tail below 1.2 V without bias
xmit itail bias gnd gnd sg13_lv_nmos w=4u l=0.5u m=9 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ nine units

* q latch, tracks oi while ck is low
* xrqn is 1% longer than xrqp, so that the balanced state that the operating point and a
* zero-bias start land in is no equilibrium of the loop
xrqp vdd oqp gnd rppd w=2u l=1.972u $ 291 ohm, 0.29 V at 1.0 mA
xrqn vdd oqn gnd rppd w=2u l=1.995u $ 294 ohm, start-up offset
xqqtp oqn oip qtrack gnd npn13G2 Nx=1 $ smallest device, 1.0 mA
xqqtn oqp oin qtrack gnd npn13G2 Nx=1 $ smallest device, 1.0 mA
xqqkp oqp oip qkeep gnd npn13G2 Nx=1 $ smallest device, bleed only
xqqkn oqn oin qkeep gnd npn13G2 Nx=1 $ smallest device, bleed only
xqqhp oqp oqn qhold gnd npn13G2 Nx=1 $ smallest device, 1.0 mA
xqqhn oqn oqp qhold gnd npn13G2 Nx=1 $ smallest device, 1.0 mA
xqqct qtrack cknf qtail gnd npn13G2 Nx=1 $ smallest device, 0.9 mA
xqqch qhold ckpf qtail gnd npn13G2 Nx=1 $ smallest device, 0.9 mA
xrqt qtrack gnd gnd rppd w=0.5u l=23.7u $ 12.3 kohm, 0.14 mA
xrqk qkeep gnd gnd rppd w=0.5u l=23.7u $ 12.3 kohm, 0.14 mA
xrqh qhold gnd gnd rppd w=0.5u l=23.7u $ 12.3 kohm, 0.14 mA
xrqd qtail gnd gnd rppd w=0.5u l=14.3u $ 7.5 kohm keeps the tail below 1.2 V without bias
xmqt qtail bias gnd gnd sg13_lv_nmos w=4u l=0.5u m=7 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ seven units, the lighter oq load

* wire estimates
cwfp ckpf gnd 5f
cwfn cknf gnd 5f
cwip oip gnd 40f
cwin oin gnd 40f
cwqp oqp gnd 40f
cwqn oqn gnd 40f
.ends cml_divider
