.subckt clock_buffer ckip ckin ckqp ckqn oip oin oqp oqn bias vdd gnd

* line terminations
xrtermip vdd ckip gnd rsil w=6u l=41.71u $ 50.0 ohm with both heads at 27 C, 8 mA peaks
xrtermin vdd ckin gnd rsil w=6u l=41.71u $ 50.0 ohm with both heads at 27 C, 8 mA peaks
xrtermqp vdd ckqp gnd rsil w=6u l=41.71u $ 50.0 ohm with both heads at 27 C, 8 mA peaks
xrtermqn vdd ckqn gnd rsil w=6u l=41.71u $ 50.0 ohm with both heads at 27 C, 8 mA peaks

* i output pair
* the terminated lines drive the output pairs directly, since their 25 ohm source already
* switches a large pair in a few picoseconds and a first stage would only add current
xrloadip vdd oip gnd rppd w=5u l=1.58u $ 96 ohm, 300 mV at 3.1 mA and 25 ps into 260 fF
xrloadin vdd oin gnd rppd w=5u l=1.58u $ 96 ohm, 300 mV at 3.1 mA and 25 ps into 260 fF
xqip oin ckip taili gnd npn13G2 Nx=2 $ 1.55 mA per emitter, half the limit
xqin oip ckin taili gnd npn13G2 Nx=2 $ 1.55 mA per emitter, half the limit

* i tail
* the emitters sit near 1.5 V, so a resistor drops 0.84 V ahead of the sinks to keep their
* drains under 1.2 V, and it also hides their drain capacitance from the emitters
xrdropi taili sinki gnd rppd w=2.5u l=2.3u $ 268 ohm, 0.84 V at 3.1 mA
xmsinki sinki bias gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1 m=31 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 31 units, 3.1 mA at 0.7 V drain

* q output pair
xrloadqp vdd oqp gnd rppd w=5u l=1.58u $ 96 ohm, 300 mV at 3.1 mA and 25 ps into 260 fF
xrloadqn vdd oqn gnd rppd w=5u l=1.58u $ 96 ohm, 300 mV at 3.1 mA and 25 ps into 260 fF
xqqp oqn ckqp tailq gnd npn13G2 Nx=2 $ 1.55 mA per emitter, half the limit
xqqn oqp ckqn tailq gnd npn13G2 Nx=2 $ 1.55 mA per emitter, half the limit

* q tail
xrdropq tailq sinkq gnd rppd w=2.5u l=2.3u $ 268 ohm, 0.84 V at 3.1 mA
xmsinkq sinkq bias gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1 m=31 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 31 units, 3.1 mA at 0.7 V drain

* wire estimates
cwireip ckip gnd 5f
cwirein ckin gnd 5f
cwireqp ckqp gnd 5f
cwireqn ckqn gnd 5f
cwireoip oip gnd 5f
cwireoin oin gnd 5f
cwireoqp oqp gnd 5f
cwireoqn oqn gnd 5f
cwiretaili taili gnd 5f
cwiretailq tailq gnd 5f
.ends clock_buffer
