Comparator memory of the last decision
======================================

The first comparator was a StrongARM latch with a NAND set-reset latch on its
outputs. With an input that alternated between +0.2 and -0.2 mV on each clock
edge, the latch decided the same way on every edge at the typical corner. A NAND
input's capacitance depends on the level of its other input, so the held state
loaded the two latch outputs unequally, and that imbalance outweighed 0.2 mV at
the input. Two equal inverters between the latch and the set-reset latch
restored the alternating decisions. The StrongARM was then too slow at the slow
corner, 983 ps from clock to out at 0.5 V common mode, because its latch current
flows through input devices that are barely on at that level. The cell became a
two-stage comparator whose latch is fed through pMOS heads from the first stage,
with an output latch driven by its own pull-up and pull-down devices.

A ramp of the input difference across zero, once upward and once downward,
still showed a memory in the two-stage cell. At 0.85 V common mode and the
typical corner the upward trip point sat 104 uV below the downward one. Between
decisions the heads float and discharge slowly through the latch pMOS, each from
a level set by the last decision, and they started the next decision 0.6 mV
apart. An nMOS now ties the heads together while the clock is low. The trip
points then sat 46 uV apart the other way, because the pull-up gates of the
output latch, whose load depends on the held state, hung on the first inverter
after the latch.

A third inverter now drives each pull-up gate, so every gate whose load depends
on the held state sits at least two inverters after the latch. The unit bench now
finds the two trip points 2.6 uV apart at both common modes at the typical and
slow corners, within one step of its 4.2 uV ramp. The extra inverter added about
30 ps to the slow-corner delay.

Decision time at the cold corner
--------------------------------

The unit bench made 16 wrong decisions at the cold corner, all in the +/-0.2 mV
windows at 0.5 V common mode. It read each decision 1 ns after the clock edge,
and the cell takes 1332 ps there (728 ps at 0.85 V common mode). The decisions
were right, only late. This is not mended.

The logic holds the comparator clock high for a whole word clock, and its first
synchroniser flip-flop takes the output on the clk_word edge at the end of that
high phase. The bench now reads each decision at the same place, 3 ns after the
edge and just before its own clock falls, and counts those not yet made 1 ns
after the edge as late. At the cold corner (run of 2026-12-22) it makes no wrong
decision and 16 late ones, again all in the +/-0.2 mV windows at 0.5 V common
mode, with the same delays of 1332 and 728 ps.

The latch is a pair of cross-coupled inverters, and at the cold corner vddl
(1.14 V) is about Vtn + |Vtp|. In a short run at 0.5 V common mode with +/-0.2 mV
at the input, fallp reached 0.6 V after 550 ps and the heads turned on. Both latch
nodes then rose together to about 0.55 V, where every latch device sits at its
threshold, and parted from there with a time constant near 100 ps, 350 ps in
all. At 0.85 V common mode the first stage falls in 150 ps, but the latch waits at
the same level for 500 ps. Input devices of 16 um brought the delay at 0.5 V
common mode to 1109 ps. Other widths of the heads and the latch pairs gave 1346
to 1516 ps.

A cell was tried in which the latch regenerates through its nMOS pair alone, fed
by pMOS loads that are fully on, with nMOS devices on fallp and falln holding the
latch low until the first stage releases it. The loads sat on a switch driven by
clkb and the first stage on the next inverter, and each load was turned off from
the far side by an inverter of its own. Its unit bench gave no wrong decision and
2.6 uV of hysteresis at cold, typ and slow, and 784 and 594 ps at cold (485 and
453 ps at typ), at about twice the supply current (31 uA against 16 uA). In the
cal bench at typ, however, it decided 1 with its inputs 5.3 mV apart the other
way, on the second clock edge of a common-mode decision (modulation 711, sink
320), and the calibrated common mode came out 11.6 mV low. The present cell
decides 0 at the same codes. The likely cause is that the latch waits for the first stage only through the hold
devices, and at a common mode near 0.6 V the first stage falls within about
100 ps, so the latch parts from a difference of a few mV in which the state of
the last decision can take part. That cell was not kept.

Operating point
---------------

With the clock low, the cell alone reaches its operating point only through
dynamic gmin stepping at the cold corner, and directly at the other corners. Out
and outb are held by the keepers alone in the low phase, and in the cal bench the
point leaves them half way between their states. In the tried cell the point needed gmin
stepping at every corner, with the keepers removed as well.

Output kick at the fast hot crossing
------------------------------------

The unit bench was run on 2026-12-22 at the locked cold corner, at the three
crossed corners of benches/crossed.py and at the typical corner. A crossing runs
with its header, written by ``spice.header`` from ``crossed.CROSSINGS``, in a
file named by SIGNOFF_HEADER, as here for fast_hot_low::

    SIGNOFF_HEADER=fhl.sp build/venv/bin/python -m smitx.spice \
        benches/blocks/comparator.sp --corner typ --out build/fhl

.. list-table::
   :header-rows: 1

   * - corner
     - wrong
     - late
     - out faults
     - delay (ps)
     - offset (uV)
     - hysteresis (uV)
   * - cold
     - 0
     - 16
     - 0
     - 1332, 728
     - 0.0, 0.0
     - 2.6, 2.6
   * - fast_hot_low
     - 0
     - 0
     - 2
     - 333, 278
     - -6.3, -25.0
     - -9.9, -47.4
   * - slow_devices_fast_passives
     - 0
     - 0
     - 0
     - 664, 528
     - 0.0, 0.0
     - 2.6, 2.6
   * - fast_devices_slow_passives
     - 0
     - 0
     - 0
     - 377, 254
     - 0.0, -2.1
     - 2.6, -1.5
   * - typ
     - 0
     - 0
     - 0
     - 499, 363
     - 0.0, 0.0
     - 2.6, 2.6

Each pair gives the figure at 0.5 V and then at 0.85 V common mode. The slow,
fast and hot corners were not run, since the cell did not change.

Both out faults at fast_hot_low lie in the +/-0.2 mV windows at 0.85 V common
mode, one in each, and come from a kick on out at every rising clock edge. The
latch waits at its common level of about 0.56 V for some 100 ps at this corner,
and in that time setb and clearb both fall and set and clear both rise to 0.3 to
0.7 V, so both sides of the output latch are driven until the latch parts. A held
0 rose to 0.31 V, beyond the bench's 10% limit from 290 to 349 ps after the edge,
and a held 1 fell to 0.99 V, beyond 90%, from 249 to 271 ps. Out was back at its
rail 0.4 ns after the edge with the right decision at every edge. The same kick
reaches up to 65 mV in the +/-100 mV windows. Between the edges the held levels
stayed within 1.5 mV of the rails, so leakage at 105 C does not droop them.

The kick cannot reach a decision of the logic, and the cell is not changed. The
logic raises cmp_clk after one clk_word edge, and its synchroniser takes out on
the next edge, 6.4 ns later, and on later ones with the clock low. The kick ends
0.4 ns after cmp_clk rises, about 6 ns before the first of those edges. It also
stays 0.26 V short of mid-rail, where the keepers would flip, and the winning
side drives out to its level in any case.

The hysteresis of -47 uV at 0.85 V common mode is an upward trip point of
-48.7 uV against a downward one of -1.3 uV, so the held state moves the next trip
point by at most 47 uV at the comparator input. Referred to the pads through the
dividers' gain of 0.512 this is 92 uV, under a tenth of the 1 mV allowed for the
comparator and the dividers after the swapped pair. Its cause was not traced.
