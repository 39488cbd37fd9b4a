cml_mux2 design notes
=====================

The first selector put a dip of about 77 mV on the differential output at
every clock edge where the output bit stays the same, a quarter of the swing,
at the typical corner. Two things caused it. The emitter node of the idle data
pair floats up toward its base level, so the pair that takes over at the edge
first discharges that node through its clock transistor instead of drawing
its current through the load. And the common emitter of the clock pair dips at
the clock crossing, where both bases sit half a swing low, so the current
charging the six sink drains is missing from the output.

A resistor between the two pair emitters now keeps about 12 uA in the idle
pair, which holds its node within a few Vt of the running one, and the clock
pair carries 0.17 V of emitter degeneration, which halves the crossing dip.
The dip is now 22 mV at the typical corner and 27 mV at the fast corner,
where it is largest. Both fixes leave a few percent of the current in the
idle pair, so the output level moves by about 8% with the idle input at the
hot corners; the selector load was set so that the extremes stay inside the
15% band of the CML levels.

The same floating node broke the 0.4 V Vce limit at the hot corner. A device
whose base is high while its collector is low sits at Vce = Vbe - (base high
- collector low), and an idle device with no current has a small Vbe, so it
fell to about 0.3 V. Every latch now carries a 20 uA bleed from each pair
emitter to its sink, on rppd, since rhigh bleeds grew by half at the hot
corner and collapsed the held swing to 0.1 V. The internal swings are 120 mV
in the masters and slave b and 150 mV in the two latches that feed the
selector, and each latch hangs its loads from a small shift resistor, 70 mV
in the first rank and 95 mV in the last, so that no stage sees an input more
than its own swing above its collectors. The smallest Vce is now 0.44 V at
the slow and hot corners.
