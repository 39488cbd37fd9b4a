Predriver tail glitch through the gain stage loads
==================================================

The first predriver with a gain stage had input followers, an npn pair whose tail went straight
to twelve unit sinks, and output followers. At the typical corner its outputs rose in 27 ps
against a 26 ps input edge, and every falling output undershot its low level by 16 to 18% of
the swing. The same stage with an ideal current source in the tail rose in 15 ps and undershot
by less than 7%, which pointed at the tail rather than at the followers or the load.

The tail follows the higher of the two pair bases. At each crossing both bases sit half a swing
below the high level, so the tail falls by about 0.13 V and then climbs back as the new base
finishes its edge. The unit sinks add about 3 fF of drain capacitance each, and moving that
charge in 10 ps takes about a third of the tail current. The pair therefore gave up current to
both loads before the crossing, which slowed the rising collector, and drew extra current after
it, which pulled the collector that turned on below its final level.

The tail now reaches the sinks through an npn cascode whose base sits on a divider with a
200 fF capacitor to ground. Without that capacitor the base followed the tail through the device
capacitances and the undershoot stayed at 16%. The cascode needs about 0.3 V more room than the
input followers left at the cold corner, where the tail sat at 0.56 V, so the followers gave
way to a compensated divider that lowers the input by 0.25 V. A first divider of 6 and 52 kohm
took several bits to settle and moved the crossings after long runs by 2 to 3 ps, so it now
uses 2 and 17 kohm. The outputs rise in 20 ps, fall in 23 ps and undershoot by 6%.
