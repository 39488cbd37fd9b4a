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

Slave b hold
------------

At the crossing of slow devices with fast passives (ss, HBT wcs, bcs resistors, 2.375 V,
105 C) the unit bench found 7 wrong bits, all on the b input. Slave b had the masters' 120 mV
swing at 0.2 mA. It holds while master b is transparent, so when the next b bit differs, its
idle pair steers the bleed against the held bit. At that crossing the held level fell to about
45 mV, because the latch no longer regenerated, and delay latch b passed the wrong bit at
the next edge. Slave a holds in the same phase against master a, but with 150 mV at 0.3 mA it
kept 110 mV.

Slave b now swings 150 mV from its 0.2 mA, with a 95 mV shift like the other latches that
swing 150 mV, and the cell's current is unchanged. At that crossing it now holds about 100 mV
against the tracking master. Raising slave b to 0.3 mA with slave a's loads mended it too, for
0.1 mA more.

The unit bench before and after the change of slave b, each corner run as
``build/venv/bin/python -m smitx.spice benches/blocks/cml_mux2.sp --corner CORNER`` (cold through
``benches/crossed.py``, which writes the same header). None of the runs has a wrong bit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing (mV)
     - Eye (mV)
     - Glitch (%)
     - Current (mA)
     - Setup, hold (ps)
     - Smallest Vce (V)
   * - typ
     - 305.8, 305.8
     - 289.2, 288.5
     - 7.48, 7.44
     - 2.271, 2.271
     - -10 and 15, unchanged
     - 0.525, 0.525
   * - slow
     - 303.9, 303.7
     - 265.9, 264.6
     - 9.11, 8.71
     - 2.182, 2.182
     - -21 and 29, -21 and 30
     - 0.442, 0.440
   * - fast
     - 298.8, 298.8
     - 290.7, 290.4
     - 6.98, 6.97
     - 2.388, 2.388
     - -4 and 7, -4 and 8
     - 0.590, 0.590
   * - hot
     - 282.2, 282.0
     - 260.0, 258.7
     - 5.59, 5.57
     - 2.484, 2.484
     - -14 and 22, -14 and 23
     - 0.445, 0.445
   * - cold
     - 312.6, 312.6
     - 298.8, 298.7
     - 11.35, 11.27
     - 2.041, 2.041
     - -9 and 14, unchanged
     - 0.591, 0.591

Master hold
-----------

At the crossing of slow devices with fast passives the setup and hold search of the unit bench
found no passing hold point and printed 999 ps, and its setup side passed down to its floor of
-56 ps. The main run had no wrong bit. Its data change at the rising clock edges, when the masters
turn transparent, so no master ever holds against new data there. In the short runs of the search
the data change while the masters hold, and the idle input pair of a master then steers its 20 uA
bleed against the held bit. In the short run with the change 200 ps after the sampling edge, the
held level of master a fell from 110 mV to 35 mV before the next rising edge. In its next hold
it fell to zero, and slave a passed the new bit. The masters held about 90 mV against the data at
the slow corner and 71 to 76 mV at the hot corner in the same run. The failure is the cell's.
These held levels come from single short runs of the search's deck at a fixed data phase, with
the internal nodes written out. The search also stopped when its first try at 40 ps failed, so
it could not have printed a hold time longer than 40 ps.

The input pair of each master now bleeds 15 uA through 60 kohm, and its hold pair keeps 20 uA.
With the change 40 ps after the edge, the masters now hold 63 to 72 mV against the data at that
crossing. The idle input device runs at less current, so its Vce is a few mV lower, and the
smallest Vce falls from 0.440 to 0.434 V at the slow corner and from 0.445 to 0.436 V at the hot
corner. A master swing of 150 mV from a 55 mV shift also mended the hold, with 22 ps at the
crossing, but it raised the glitch at the typical corner from 7.44 to 7.75% and moved the setup
and hold there from -10 and 15 ps to -5 and 9 ps, so it was not kept.

Until a point passes, the search now steps outward by 8 ps up to 200 ps. With the earlier cell
at that crossing it still finds no passing hold point, so the figure of 999 ps stands for that
cell.

The table gives the unit bench before and after the change. Each corner ran on 2026-12-22 as
``build/venv/bin/python -m smitx.spice benches/blocks/cml_mux2.sp --corner CORNER``, and the runs
before the change at slow, fast, cold and hot took the earlier cell through ``SIGNOFF_NETLIST``. The crossing ran with
``--corner typ`` and ``SIGNOFF_HEADER`` set to the header that ``benches/crossed.py`` writes for
it. None of the runs has a wrong bit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing (mV)
     - Glitch (%)
     - Current (mA)
     - Setup, hold (ps)
     - Smallest Vce (V)
   * - typ
     - 305.8, 305.8
     - 7.44, 7.49
     - 2.271, 2.271
     - -10 and 15, unchanged
     - 0.525, 0.523
   * - slow
     - 303.7, 303.7
     - 8.71, 8.57
     - 2.182, 2.181
     - -21 and 30, -20 and 27
     - 0.440, 0.434
   * - fast
     - 298.8, 298.8
     - 6.97, 6.98
     - 2.388, 2.388
     - -4 and 8, -4 and 7
     - 0.590, 0.591
   * - hot
     - 282.0, 282.0
     - 5.57, 5.58
     - 2.484, 2.483
     - -14 and 23, -13 and 19
     - 0.445, 0.436
   * - cold
     - 312.6, 312.5
     - 11.27, 11.22
     - 2.041, 2.040
     - -9 and 14, unchanged
     - 0.591, 0.591
   * - slow_devices_fast_passives
     - 244.8, 244.8
     - 9.07, 9.53
     - 2.261, 2.260
     - -56 and 999, -26 and 38
     - 0.480, 0.471

After the change, ``build/venv/bin/python benches/crossed.py --jobs 1 cml_mux2`` ran the bench at
all four crossings on 2026-12-22 with no wrong bit and every DC figure within the device rows.
Setup and hold came out at -16 and 24 ps at fast_hot_low and -3 and 6 ps at
fast_devices_slow_passives. The lane bench at the typical corner then gave 0 errors in 128 bits,
an eye of 166.2 mV and 0.71 UI and 23.53 pJ/bit, as before the change (run of 2026-12-22). The
devices bench at the locked corners and mismatch runs were not run for this change.
