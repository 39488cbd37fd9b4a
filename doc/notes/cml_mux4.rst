Mux4 glitch at slot boundaries
==============================

The first cml_mux4 sent one 2.1 mA tail from 20 unit sinks through the four-way steering
devices. With a 30 fF load on each output, its differential output dipped by 36 mV, or 12% of
the swing, at every slot boundary between two equal bits at the typical corner. At the fast
corner the dip was 14%. With an ideal current source in place of the sinks, the dip fell to 7%,
so the sinks caused a large part of it.

At a boundary the closing select falls as the opening one rises, and the tail follows the
higher of the two. The tail therefore drops by about 45 mV and then climbs back. The sinks put
32 fF of drain capacitance on the tail, and the emitter junctions of the four steering devices
add about 23 fF. At the same moment the emitter of the data pair that takes over falls by about
0.2 V. The charge from these nodes reaches the tail without passing through the data pairs, so
the current in the loads falls and then overshoots. Slower select edges reduced the dip, but
they slowed the output edges by about as much.

The tail now comes from an npn mirror with 6 fF on the tail node, set by one unit sink through
an hv pMOS mirror. With the real predriver as the load, this left a 9% dip. The two combiner
sinks dip at each clock crossing by about three times as much as the tail, and two 20 fF MIM
plates carry that dip from their drains to the tail emitter. The tail sink then draws the
boundary charge itself. The glitch is now 6% at the typical corner and 5 to 9% across the
corners, and the edges take 24 ps. Plates taken from the combiner emitters rather than the sink
drains worked as well, but they deepened the undershoot on the phase nodes and brought the
combiner devices down to 390 mV Vce at the hot corner.

Tail current and the crossing plates
------------------------------------

The tail was cut from 2.1 to 1.5 mA, with 200 ohm loads for the same 0.3 V swing. With the 20 fF
plates kept, the glitch at the typical corner grew from 6.0 to 8.5% of the swing. The combiner
sinks' dip, which the plates pass to the tail emitter, did not change with the tail, and the plate
size had to be found again. In unit bench runs at the typical corner, 14 fF plates gave
10.0%, 27 fF gave 7.0% and 33 fF gave 6.3%. The plates are now 33 fF, and the glitch is 4.4 to
8.8% over the five corners.

Combiner units of 0.2 mA instead of 0.3 mA, with 40 fF plates, saved another 0.4 mA a mux and
passed the bench, but the combiner devices came down to 402 mV Vce at the slow corner and 404 mV
at the hot corner, against 418 and 416 mV with 0.3 mA units. They were not kept.

With the higher loads, the lowest Vce of the data pairs in the unit bench's transient fell from
211 to 178 mV at the slow corner and from 216 to 187 mV at the hot corner. The old cell was below
the 0.4 V floor there too. The device rows judge operating points, not this transient minimum.
