Current DAC settling after a major carry
========================================

The first current DAC steered each bit with sg13_lv switches placed between its mirror devices
and two cascodes, one to out and one to a dump on vddl, and it held the cascode gates at a fixed
level. Its static figures were good, but after a step from code 511 to 512 at the typical corner
the output was still 0.9 LSB high 100 ns later, and 0.75 LSB high 100 ns after the step back.

When a bit turns off, its output cascode keeps its gate at the cascode level while its source is
left open. The source then charges up from out through the cascode in weak inversion, so the
charging current is part of the output current and decays only slowly with time. Switching the
cascode gates to ground instead removed the open node, but every major carry then drew about
2 pC from the cascode gate line. The line fell from 1.08 V to 0.42 V, the mirror drains fell to
43 mV, and the mirror gate line, whose time constant is near 1 us, moved by 39 mV. That left an
error of 32 LSB after 100 ns.

The switches now sit above the cascodes, and a level shifter in each bit swings their gates from
ground to vdd. The cascodes keep a fixed gate and conduct all the time, the node between a
cascode and its switches moves only between vddl and out, and no node is left open. A follower
drives the cascode gate line, so the charge coupled from the switching nodes does not reach the
reference diode. After a step from 511 to 512 the output now settles to 0.5 LSB in 16 ns, and the
mirror gate line moves by 0.17 mV.
