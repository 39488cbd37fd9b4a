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
