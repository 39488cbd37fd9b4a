Reference loop stability, master headroom and start-up stress
=============================================================

In the first version the thrcm and thrpk buffers had a 0.33 pF Miller capacitor and output
pMOS devices of 8 um length, and both outputs oscillated by several hundred millivolts at the
typical corner. With a larger Miller capacitor and shorter devices, loop-gain runs still showed
only 23 degrees of phase margin for thrcm and 13 degrees for thrpk. The first-stage node carried
the gates of the output devices, and in the thrpk loop the 20 kohm rsil resistor between thrpk
and the feedback node adds about 0.4 pF of its own ahead of the amplifier input. The output
devices are now 4 um long, the Miller capacitor is 3 pF with a 26 kohm zero resistor, and a
1 pF capacitor bypasses the 20 kohm resistor. The margin is now 73 to 115 degrees with 200 fF
of load and at least 54 degrees with 1.5 pF at all five corners. The core loop had 28 degrees
because its 16 um mirror gates formed most of the node capacitance, and shorter mirror devices
with a zero resistor now give it 73 to 93 degrees.

A plain diode-connected master would lose the base current of every unit on the bleed line, 6
to 12% of its current in the lane, and both threshold drops would shrink by that share. An
sg13_hv_nmos follower from the master collector now drives the bleed line. In its first form
the master saw the follower's vgs on top of its own vbe, 1.73 V vce at the cold corner. A
60 kohm resistor between the feed node and the master collector now drops 0.3 V, and a wider
follower lowers its vgs, so the master sits at 1.32 V in steady state at the cold corner. This
follower loop had only 28 degrees of phase margin with 300 fF on the bleed line. A 0.5 pF
capacitor on the feed node and a 3 uA pull-down on the bleed line, which speeds up the follower,
give 62 degrees with 1 pF on the line.

The first compensation of that loop used a 2 pF capacitor. On the 1 us supply ramp the 5 uA
feed current then needed about 0.6 us to charge it, and the bleed line came up 0.4 us after the
core. Meanwhile the unloaded replica chain and the buffers followed vdd, and the sinks of the
replica, of the thrpk resistor and of the thrcm output reached 1.9 to 2.3 V vce with almost no
current. With the 0.5 pF capacitor the bleed line follows the core. The largest vce on the
ramp is now 1.48 V for these sinks at the hot corner and 1.57 V for the master at the cold
corner, briefly, before it conducts.

Thresholds too slow for the start-up
------------------------------------

In the first power-up of the driver level (the start bench at the typical corner, supplies ramped
over 1 us and the reference current switched on 100 ns later), thrcm was still 15 mV from its
operating point 200 ns after the ramp, and thrpk was 487 mV from its own 100 ns after the
reference current's edge, long after the pads had settled. Each threshold came from a class-A
buffer whose output pMOS carried 10 uA against two bleed units, with a 3 pF Miller capacitor, so
it slewed at about 3 V/us.

A design without the buffers was tried. The replica's emitter drove thrcm itself, a 10 uA copy
of two bleed units flowed from thrpk through the 20 kohm rsil resistor into vcm and two bleed units
took it out again, and the drops ran in 0.5 um rsil resistors. In the unit bench thrcm lay within
1.4 mV of the detector stand-in and thrpk within 0.12 mV of vcm + 0.2 V at all five corners, and
in the start bench thrcm settled within 2 ns of the reference current's edge. With it, though,
the driver level's operating point at the cold corner failed dynamic gmin, true gmin and source
stepping and the transient start in the model bench's pulse run, which found it in 538 CPU s with
the buffered reference (model bench at cold, runs of 2026-12-21). The buffered reference was
therefore kept, so the thresholds' start-up stays slow and the start bench's settling row is not
met.

Unbuffered thresholds tried again
---------------------------------

With the buffers the start bench's thresholds do not settle. In a power-up at typ thrcm was
34 mV below its operating point when the reference current arrived and then fell to 0.82 V
while the first stage slewed its 3 pF Miller capacitor, and neither threshold was within 1% 80 ns
after the edge at typ or slow. The unbuffered thresholds were tried once more with other
start-up changes (start note): thrcm settled within 2 ns at typ and hot, the driver level's
operating point with every tap at rest was found at hot (31 CPU s) and cold, and the model bench
gave 0.409 UI at hot. The start bench's power-up at the fast corner stopped with a time step too
small in that revision, so it was taken back with the rest. A cascode under the thrpk copy
(gate on thrcm) removed the copy's kick of the core's gate line as thrpk falls in a run at typ,
but with it the start bench's slow-corner operating point was not found.
