cml_mux2 design notes
=====================

In the first selector, the differential output dipped by about 77 mV at every
clock edge where the output bit stayed the same. That is a quarter of the swing
at the typical corner. There were two causes. First, the emitter node of the
idle data pair floats up toward its base level, so at the edge the pair that
takes over discharges that node through its clock transistor before it draws
current through the load. Second, the common emitter of the clock pair dips at
the clock crossing, where both bases sit half a swing low. The charge that this
dip pulls from the six sink drains is missing from the output.

The fix has two parts. A resistor between the two pair emitters keeps about 12
uA in the idle pair, which holds its node within a few Vt of the running one.
The clock pair also has 0.18 V of emitter degeneration, which makes the
crossing dip much shallower. The dip is now 21 mV at the typical corner and 26
mV at the fast corner, where it is largest. Both parts leave a few percent of
the current in the idle pair, so at the hot corners the output level moves by
up to about 9% with the idle input. The selector load was set so that the
extremes stay inside the 15% band of the CML levels.

The degenerated clock pairs leak a few uA into the idle pair, and the bleeds
raise that to 10 to 20 uA, so the idle devices conduct and must keep 0.4 V Vce.
A device whose base is high while its collector is low has Vce = Vbe - (base
high - collector low). In the first latches with bleeds, which swung 0.18 V
from an 80 mV shift, idle devices fell to 0.37 V at the hot corner. Every latch
now has a 20 uA bleed from each pair emitter to its sink, made in rppd. Bleeds
in rhigh had grown by half at the hot corner and had shrunk the held swing to
0.1 V. The internal swings are 120 mV in the masters and slave b, and 150 mV in
the two latches that feed the selector. Each latch hangs its loads from a small
shift resistor, 70 mV in the first rank and 95 mV in the last, so that no
device sees its base more than about 0.2 V above its collector. The smallest
Vce is now 0.44 V, at the slow and hot corners.

Clock follower current
----------------------

The two clock followers ran at about 0.4 mA each from 3.9 kohm pull-downs, 0.8 mA of the cell's
2.64 mA. They now run at about 0.2 mA from 7.9 kohm. The weaker pull-down slows the falling edge
into the six clock pairs and their route, which is the likely reason that the selector's crossing
dip grew. The glitch grew from 7.0 to 7.5% at the typical corner and from 7.4% (23 mV) to
11.4% (35 mV) at the cold corner, its largest over the five corners, which is inside the 15% band.
The clock-to-q delay grew by 4 ps at the typical corner, the sampling window moved 5 to 6 ps later,
and its width is 3 to 8 ps over the corners.
