.subckt peak_detector pad out bleed vdd gnd

* follower and hold
xqfollow vdd pad out gnd npn13G2 Nx=1 $ smallest device, least load on the pad
xrhold out hold gnd rppd w=4u l=4.35u $ 300 ohm, holds the surge of a 0.7 V pad step under 3 mA
* the hold capacitor is sized for the follower current at the sample rather than for droop. The
* follower conducts only through the ones run, so a large capacitor leaves it near twice the
* 6 uA drawn from out, which reads about 4 mV low, and 1.4 pF lets it fall to 10 uA by the end
* of the run
xchold hold gnd cap_cmim w=30.5u l=30.5u $ 1.4 pF

* bleed sink
xrcollector out sinkcollector gnd rppd w=0.5u l=184.6u $ 95 kohm, keeps the sink under 1.6 V vce with the pad at vdd
xqssink sinkcollector bleed sinkemitter gnd npn13G2 Nx=1 $ bleed unit
xrsink sinkemitter gnd gnd rppd w=1u l=76.9u $ copy of the master's 20 kohm

* wire estimates
cpad pad gnd 2f $ estimate, tap from the pad
cout out gnd 5f $ estimate, local output wiring

.ends peak_detector
