Common-mode detector sinks above the Vce limit
==============================================

In the first version the two bleed units that pull out down had their collectors
on out itself. Their Vce is then the pad common mode less one Vbe and less the
0.1 V on the emitter resistor, and that is largest where vdd is high and Vbe is
small. At the hot corner with the pads at vdd - 0.5 V the sinks reached 1.41 V,
above the 1.4 V that the lane allows a follower's pull-down. With the pads at
vdd, as when the tails and keepers are off while the bleed line runs, they
reached 1.91 V, above the 1.6 V limit of a bias-fed device.

A shared 40 kohm rppd resistor now sits between out and the two collectors. It
drops 0.4 V at the 10 uA sink current and leaves the current itself unchanged.
The sinks now see 1.07 V at the hot corner in operation and 1.55 V with the pads
at vdd. The lowest sink Vce is 0.53 V, at the cold corner, where the base-collector
junction is still far from conducting.

A 0.25 pF midpoint (2.8 ns instead of 22 ns) let thrpk follow the pads at power-up (start note),
but the cal bench at typ then ended 11.7 mV below the common-mode target with that revision's
other changes, and the 2 pF midpoint stayed. A 0.3 pF capacitor from the midpoint to out, to
carry out down with the midpoint, stopped the start bench's transient at typ 6 ns after the
reference current's edge with a time step too small at the pre tap's predriver.
