Peak detector reading error and charging surge
==============================================

A hold capacitor of 5 pF, sized for a droop of a few millivolts over the 3.2 ns zeros run, read
2.4 to 4.8 mV low with the 5 uA sink and 1 uA of load on out against a lone npn13G2 at 10 uA
over the five corners. The follower conducts only through the ones run, so it must return the
whole 6 uA average in half the period. With little droop its current stays nearly flat at about
12 uA through the run, and Vbe is read at 12 uA instead of 10 uA. The hold is now 1.4 pF. The
larger droop makes the follower current fall through the ones run, to about 10 uA by the end,
and the reading lands between -1.5 and +1.3 mV at the five corners. The droop at out is 16 to 18
mV, and the reading is load dependent by about 4 mV per uA.

A pad step up charges the hold through the follower, and the burst idle entry is the largest
such step, 0.7 V from a long zero to vdd. A 250 ohm rsil resistor between out and the hold
capacitor held the peak under 3 mA at typical, but at the fast corner, with the best-case rsil
sheet at -40 C, it reached 3.12 mA. The resistor is now 300 ohm of rppd, whose value barely
moves with temperature. The peak is 1.57 to 2.15 mA over the corners. The resistor is outside
the follower's emitter path to out, so it adds no offset to the reading.
