CMOS to CML shifter overstress on its lv nodes
==============================================

The shifter steers its tail between two sg13_lv switches driven by d and by an inverted copy db,
with npn13G2 cascodes above them. In the first version with npn cascodes, the emitter of the
cascode whose switch was off reached 1.32 V at the typical corner on rising edges of d, against
a static level of 1.0 V. The switch's gate-drain capacitance coupled the d edge into that
emitter, which only a 10 uA bleed held, and the cascode turns off rather than on when its
emitter rises. A 20 fF plate on each emitter now halves the kick, and the emitters peak at 1.08
V at the typical corner and 1.17 V at the fast corner.

The inverter that makes db then set the worst stress. With a 2.5/5 um inverter, db rose to 1.335
V above gnd and fell to 1.32 V below vddl at the fast corner, while d itself peaked at 1.30 V. A
lone inverter of that size with a 12 fF load overshoots to 1.317 V on a 40 ps ramp at the same
corner, so most of the kick comes through the pmos gate-drain capacitance, which is large while
the pmos is on. The rest came through the pair's gate capacitance from the tail, which climbs
while both gates are high and collapses to a few millivolts while both are low.

The pmos gate now reaches d through 1 kohm, a stronger 4 um nmos pulls db down before the kick
builds up, and a 38 fF plate holds the tail between crossings. The largest voltage across any lv
device of the block is now 1.31 V at the fast corner and 1.30 V at the hot corner. The typical
delay grew from 62 to 74 ps, and the rising and falling delays now differ by 4 ps instead of 8
ps.

Cascode Vce at the hot corner
-----------------------------

The devices bench found the off cascode (xqcp) at 1.606 V in DC at the hot corner, against the
1.6 V limit of a device whose base is fed from a high impedance. With no current its collector
sits at vdd, 2.625 V, and its emitter one Vbe below a base that tracks only a quarter of vdd. The
foot resistor of the base divider is now 13 kohm instead of 11 kohm, which lifts the base and the
emitters by about 28 mV, and the devices bench at the hot corner now gives 1.570 V. In the unit
bench the cascodes' largest Vce at the typical corner fell from 1.577 to 1.548 V, the delays moved
by less than 1 ps, and the largest lv voltage stayed at 1.31 V at the fast corner.
