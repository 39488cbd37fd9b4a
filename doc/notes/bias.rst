Bias generator
==============

Design
------

The block is a mirror with a beta helper and no loop. I(iref) flows through a
diode-connected npn into one unit sink wired as a diode. An npn follower with four emitters
drives the tail line, loaded by four unit sinks wired as diodes. Both npn run at 100 uA an
emitter, so the follower returns the tail line to the reference level and its current tracks
I(iref). The follower collector sits on an npn drop node a vbe under vdd, which keeps its
vce under 1.6 V at every corner.

A half-width copy of the unit sink, cascoded by an hv device whose gate sits on the iref
pin, feeds a pMOS mirror of five 10 uA units. Three units give ``idacm`` and one gives
``idacb``. The cascode gate one vbe over the reference keeps the copy drain near the
reference drain at every corner.

When ``on`` is low, the iref pin and the tail line are pulled to ground and the pMOS mirror
is shut.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - iref
     - 100 uA reference from vdd
   * - on
     - enable, 1.2 V logic
   * - tail
     - gate line of the CML tails, a unit sink carries 100 uA
   * - idacm, idacb
     - 30 uA and 10 uA into the DAC reference pins
   * - vdd, gnd
     - 2.5 V, ground

Unit bench
----------

The bench feeds 100 uA through a 10 Mohm source with a 0.5 ns edge at 1 ns. The tail line
carries 3 pF and ten unit sinks that switch at 2.5 GHz from 24 ns. Each DAC input is an npn
over a short diode, as in current_dac. Settling and overshoot are taken against the
operating point with the reference on, and ``on`` is low from 40 ns to 60 ns.

Design history
--------------

The earlier block held the tail with a loop, a compensation network, release delays and an
npn clamp from the iref pin. An operating point found with iref already flowing left the pin
at 24.6 V until the clamp was added. The loop is gone, and both the operating point and the
power-up now follow from plain mirror relations.

With the copy cascode on the drop node, the copy drain moved from 0.46 V at the cold corner
to 0.87 V at the hot corner while the reference drain stayed near 0.55 V. The DAC
references then spread from -11 % to +9 %. With the cascode gate on the iref pin the
spread is -9 % to +5 %.

Results
-------

Each corner's unit bench finds its operating point with the kit's default options. Settling is
the last entry into 1% of the operating point after the reference edge, and overshoot is the
largest excursion beyond it before 24 ns.

.. list-table:: Unit bench at each corner
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold
     - hot
   * - tail, idacm and idacb settled (ns)
     - 6.41
     - 7.85
     - 5.46
     - 5.68
     - 7.35
   * - largest overshoot (%)
     - 0.17
     - 0.11
     - 0.23
     - 0.24
     - 0.12
   * - supply current (uA)
     - 516
     - 502
     - 528
     - 507
     - 528

The largest overshoot is always on a DAC reference output (idacm or idacb), and the tail line
overshoots by 0.05% at most. In the driver level's power-up (see the start bench) no node of
the block overshoots by more than 0.1%.
