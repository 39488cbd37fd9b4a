Sense select buffer bias and settling over the corners
======================================================

The dividers sit behind two unity-gain buffers, so that no divider current is drawn from the
detectors or the thresholds. In the first version each buffer tail was two units mirrored from
a diode fed through an rhigh resistor, about 3.4 uA at the typical corner, with a 0.49 pF
Miller capacitor. A 0.7 V step at a buffer input was slew limited and came within 0.1 mV only
300 to 400 ns after the step at the slow corner, with a 0.9 mV overshoot on the way. Loop-gain
runs showed 44 degrees of phase margin at the hot corner with the input at 1.0 V, where the
output stage carries its least current.

The rhigh resistor has a temperature coefficient of -2300 ppm/K, and together with the diode's
own vgs it spread the tail current by almost three to one. With three units per tail it gave
3.1 uA at the cold corner and 8.9 uA at the hot corner. The cold tails set the slew rate and
the hot tails moved the unity-gain frequency toward the output pole. The bias resistor is now
rppd, whose coefficient is 170 ppm/K, and the tails run at 4.9 to 7.5 uA over the corners. With
a 0.39 pF Miller capacitor and a 28 kohm zero resistor, the phase margin is at least 57 degrees
over 1.0 to 1.7 V at all five corners. After a select or swap change, the comparator inputs now
come within 0.1 mV of their final level in 85 to 190 ns.

Second design: followers that settle in nanoseconds
---------------------------------------------------

Cause. In the first closed calibration of the whole driver at the typical corner, the
comparator's decisions did not follow the codes, although the peak and common-mode detectors
read within about 1 mV of the pad levels. Each trial of the cal bench lasts a few pattern
periods of 6.4 ns after the codes change, and the buffers above needed 85 to 190 ns to come
within 0.1 mV, so the comparator judged a level that was still moving.

Fix. Each buffer is now an open-loop level pair: a pmos source follower (20 uA from an rppd
bias) lifts the selected level by a vgs, and an npn13G2 emitter follower takes it down by a
vbe and drives the divider and the comparator's kickback from a low impedance. The pair's
offset and its mismatch sit after the swap, so the swapped pair of searches cancels them along
with the dividers' mismatch. The switches were widened to 2 um so that three in series settle a
0.2 V step to 0.1 mV well inside 10 ns. The inputs still draw only gate current.

Result of the unit bench at the typical corner (benches/blocks/sense_select.sp, run
2026-12-20): every select and swap change settles within 8.3 ns; a 1 mV step beyond a
threshold is decided the right way in all 175 decisions, with at most 12 uV of error 10 ns
after the step; the divider gain is 0.512 to 0.515 and the offset left after the swap is
1.1 uV or less; the largest DC load on a detector is 51 pA; the block draws 226 uA from vdd.
The npn followers' largest Vce is 1.60 V. The other corners were not run for this design.
