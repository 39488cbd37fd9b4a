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
