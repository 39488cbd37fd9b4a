Current DAC
===========

Design
------

The DAC sinks code x I(iref)/128 from ``out``. The top four bits drive fifteen unary
segments of 64 LSB and bits 0 to 5 stay binary, so a major carry turns one segment on
against 63 LSB of binary weight instead of 512 LSB against 511. Every branch is a single
sg13_lv unit of 7 um length, an sg13_hv cascode and a pair of hv switches to ``out`` and to
vdd. A level shifter per bit swings the switch gates to vdd and a static hv decoder turns
bits 9 to 6 into the segment signals. Bits 0 to 2 come from one 8 LSB cell whose current is
split 4:2:1:1 by four cascodes, the last eighth going to vdd.

The unit gate line is never driven by the reference diode. I(iref) flows through a
diode-connected npn into a short reference diode, and an npn follower with eight emitters,
loaded by eight reference diodes, puts the gate line back at the reference level. Both npn
run at the same current density, so the follower cancels the level shift without a loop and
its current tracks I(iref). The cascode gates and the follower collector share one node a
vbe under vdd.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - code0 .. code9
     - binary code, 1.2 V logic
   * - iref
     - reference current into the block (30 uA modulation, 10 uA bias)
   * - out
     - sink, vdd - 1.1 V to vdd - 0.5 V
   * - vdd, vddl, gnd
     - 2.5 V, 1.2 V, ground

Unit bench
----------

The bench runs the modulation DAC at 30 uA and the bias DAC at 10 uA together, with
``out`` held at vdd - 0.8 V so that the measured sink is the cell's own. One operating point
at code 1023 reads every branch current at its cascode. The step at each carry of the
search (each bit against the bits below it, each segment against bits 0 to 5) and the
currents at codes 1, 511, 512 and 1023 follow from those branch currents. A transient then
switches the references on at code 512 and steps to 511 and back. Settling is taken against
the end of each window, and ``settled_512_*_lsb`` compares that end value with the branch sum.
The kit's mismatch is drawn by running the same deck with a header that selects the
``_mismatch`` sections and ``.option seed=1`` through ``SIGNOFF_HEADER``.

Design history
--------------

The first redesign put the reference diode inside a follower loop, with the unit length at
14 um for matching. At power-up the reference drain was pushed up by the channel charge that
a rising gate hands to the drain of a long device in saturation. The cascode turned off,
the loop opened and the gate line ran up to vdd before settling 30 ns later. A short
reference diode with a matched level shift removed the loop.

A stack of four 3.5 um segments per unit matched the short reference within 1 %, but the
stack's inner nodes made each branch settle in 10 to 22 ns after power-up. Single 7 um units
settle in a few ns. The 3.5 um reference then leaves a systematic gain error of -6 % to
+10 % over the corners, which the calibration absorbs.

Cascode gates from a resistor divider held the unit drains at about 1.15 V while the
reference was off. The channel charge then pushed them to 5 V at power-up, and the kick on
the divider node took 40 ns to decay. The cascode gates now sit on the npn drop node, a low
impedance that the follower current keeps steady.

A decoder that steered each segment through a series network of the top four switches left
inner nodes floating. The operating point then needed gmin stepping and the output drifted
by 2 LSB after a carry, so a static decoder drives one switch pair per segment. The
operating point still needs ngspice's default gmin stepping, which is why the bench reads
the carries from one operating point and not from one per code.

Open points
-----------

With the kit's mismatch at the typical corner and ``.option seed=1``, the bias DAC's worst
carry has a DNL of -1.27 LSB, so it is not monotonic in that sample, while the modulation
DAC stays monotonic (worst -0.02 LSB, highest +1.65 LSB). In six seeds of an earlier
variant with 10 um units the worst bias DAC carry lay between -0.5 and -0.95 LSB. The
per-instance width draw of 4 nm is 0.15 LSB for every branch, since branch width scales with
weight, and the Vt draw of a 64 LSB segment is about 0.3 LSB at 78 nA a unit. Longer units
would match better but settle more slowly after power-up.

At the slow corner the bias DAC's step from 512 to 511 settles to 0.5 LSB in 5.03 ns, just
over its 5 ns limit; every other step and corner is under 5 ns.

Results
-------

Each corner's unit bench finds its operating point with the kit's default options, with
ngspice's default dynamic gmin stepping at every corner.

.. list-table:: Unit bench at each corner
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold
     - hot
   * - power-up at code 512, both DACs within 1% (ns)
     - 9.56
     - 13.15
     - 7.56
     - 8.99
     - 10.49
   * - code step 512 to 511 and back, within 0.5 LSB (ns)
     - 2.25
     - 5.03
     - 1.93
     - 2.95
     - 2.68
   * - worst carry DNL, bias DAC (LSB)
     - -0.014
     - -0.012
     - -0.017
     - -0.025
     - -0.012

Both DACs are monotonic at every corner without mismatch. In the driver level's power-up the
gate and cascode lines settle within 1% in 13 ns or less at every corner (see the start bench).
