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
