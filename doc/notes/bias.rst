Bias generator failures at the enable edge and at power-up
===========================================================

The tail loop integrates iref on a compensation capacitor at the iref pin, and the first enable
sequence let iref into that pin before the follower could answer. While on was low the pin first
drained into the follower base, and then sat near gnd through a switch that opened together with
the others. In both cases the pin charged up for a few nanoseconds after on rose. At the typical
corner the pin reached 1.74 V and the tail overshot by 32%. At the slow corner the enable
inverter took about 4 ns to pull its output near gnd, the pin reached 1.73 V and the wide lv
shift pMOS saw 1.99 V from gate to drain. Now iref is parked near gnd while off, a stronger
inverter releases the base and the level shift at once, two 1 ns RC stages bring the follower
supply up next, and iref is released last. The loop is closed when iref arrives, the tail
overshoots by less than 0.4% at the enable edge, and no lv device sees more than 0.99 V at any
corner.

The tail follower's collector sits one Vbe below vdd, so its Vce grows as the tail falls. In the
first version the collector stayed there with on low, and the follower showed 2.19 V Vce with
the tail at zero. A switch and a collector pull-down fixed the off state, but at the hot corner
the follower still reached 2.07 V at the enable edge and 2.02 V while on was high without iref,
because the drop device then carried almost no current. A 55 kohm bleed from collector to tail
keeps 20 uA in the drop device, and the delayed supply lets the base rise before the collector
does. The worst case is now 1.88 V at the hot corner with on high and iref absent, and 1.34 V in
steady operation.

An operating point computed with iref already flowing settled with the iref pin at 24.6 V and
the follower base at 0.23 V. With the pin far above the base the shift pMOS is off, and nothing
in the loop could pull the pin down. A diode-connected npn from the pin to the base, reverse
biased in use, now carries that current into the base. The operating point then lands on the
same levels as the transient at all five corners.
