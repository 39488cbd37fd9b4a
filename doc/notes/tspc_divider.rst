Divider node kicks and operating point
======================================

The first divider used the textbook stage order, with the clock pMOS of the input stage next to
track, and 1 um devices in the core. At the typical corner the clock edges drove track to -0.29 V
and chargefoot to -0.24 V. That put 1.49 V across the input-stage clock pMOS and 1.43 V across the
data nMOS of the precharged stage, and the worst device saw 1.56 V at the fast corner. These nodes
float for part of the cycle, so an edge on a neighbouring gate moves them and nothing pulls them
back until the next phase. The clock pMOS of the input stage now sits on the vddl side, the clock
pMOS devices that have a whole low phase to work are small, and the precharged stage's 3 um data
nMOS loads track and chargefoot. The worst device now sees 1.35 V at the typical corner and 1.42 V
at the fast corner. The kit's sg13g2_dfrbpq_1, run as a divider from the same clock at the fast
corner, reaches 1.50 V inside.

An nMOS capacitor on tracktop, tried against the same kicks, stopped the division, and q then
followed the input clock. Tracktop floats at vddl while state is high. When state falls during the
high phase, that charge flows into track and turns on the data nMOS of the precharged stage, which
then discharges charge when it should hold. Tracktop now carries nothing beyond its two diffusions.

With three dividers in a chain, the operating point failed at the cold corner with NaN on the first
iteration. In DC, charge floats while clk is high and track is low, and state floats while clk is
low. At -40 C the leakage of the off devices is too small to define them. A 1 Tohm test shunt on
charge alone was enough to make it converge. A weak pMOS from vddl to charge gated by state, and a
weak keeper inverter from drive1 back to state, now give both nodes a path. The operating point
converges at all five corners with state at a rail, and the keepers add about 15 ps to the
clock-to-q delay.
