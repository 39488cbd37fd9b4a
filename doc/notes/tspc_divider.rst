Divider node kicks and charge sharing
=====================================

The first divider used the textbook stage order, with the clock pMOS of the input stage next to
track, and 1 um devices throughout the core. At the typical corner the clock edges drove track to
-0.29 V and the node above it to 1.43 V, and drove chargefoot to -0.24 V while charge sat at
vddl. That put 1.49 V across the input-stage clock pMOS and 1.43 V across the data nMOS of the
precharged stage, and 1.56 V at the fast corner. Each of these nodes floats for part of the cycle,
so a clock or data edge moves it through the gate-drain capacitance of its neighbour and nothing
pulls it back until the next phase.

The input stage now has its clock pMOS on the vddl side, so no clock device touches track. The
precharge pMOS and the input-stage clock pMOS are small, since each has a whole low phase to do its
work. The precharged stage's data nMOS is 3 um, so its gate and source load track and chargefoot.
The first buffer inverter is 4 um on each side, which loads state. The worst device now sees
1.36 V at the typical corner and 1.43 V at the fast corner. Clocked logic driven with these edges
does not go lower. The kit's sg13g2_dfrbpq_1, run as a divider from the same clock at the fast
corner, reaches 1.50 V inside.

An nMOS capacitor on the node above track was tried as well. The divider then stopped dividing,
and q followed the input clock. That node floats at vddl while state is high. When state falls
during the high phase, the node's charge flows into track and turns on the data nMOS of the
precharged stage, which discharges charge when it should hold. The capacitor was removed, and that
node carries nothing beyond its two diffusions.
