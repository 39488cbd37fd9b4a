Clock tree run at 105 C
=======================

The lane bench times its launch data from a run of the clock tree alone. The run has the bench
clocks, vtail held at the driver level's operating point, the launch flip-flops' clock pins on
clk_ser and nodesets from the tree's own operating point, and it lasts two and a half clk_ser
periods.

Time step too small at the slow and hot corners
-----------------------------------------------

Failure: with steps of at most 10 ps the run stopped with a time step too small at the slow and
hot corners, the two corners at 105 C, and ran at the other three. Both stops fell 12 to 15 ps
into an input clock edge, at the clock buffer's input pair (462.7 ps at slow, 465 ps at hot). The
same deck without its nodesets stopped at 863 ps, in a later edge, so the start is not the cause.
At the slow corner's operating point the tree is within the device limits, and the conducting
device of the buffer's input pair has 0.55 V Vce.

Cause: the npn13G2 model with self-heating returns NaN once a device runs some 450 K above the
105 C ambient. A lone device with self-heating off solves with dtemp at 400 K and gives NaN at
500 K. Newton iterates can heat a device that far, because the limiter lets the thermal node
climb about 100 K an iteration, and a lone emitter follower meets a NaN in its operating point at
105 C but not at 40 to 80 C. In ngspice's source the limiter replaces a NaN only the first time
in a process, and every operating point run at 105 C used that up. After each edge's breakpoint
the step doubled up to 6.4 ps, and the next step crossed the rest of the pair's switching. Every
shorter step after that failed, down to 1.25e-23 s.

A longer step weakens the thermal node's capacitance in the iteration, so a large iterate power
heats it further. Changes that kept 10 ps steps only moved the stop to another npn13G2 at another
edge. 100 fF on each clock line moved it to the divider's clock follower, the vtail line behind
65 ohm and 2 pF moved it back to the buffer, and self-heating off on the buffer's pair, which
served only as a test, moved it to the converter's tail. The bench clocks keep their 25 ps edges.

Fix: the run takes steps of at most 5 ps, a fifth of a clock edge. It then runs at every corner,
and at the slow and hot corners it also ran in each of 15 runs with vtail moved by 0.5 to 2%,
the pin load by 30% either way, or the run stretched to 3 or 3.5 periods. Ten of those runs
repeated with 10 ps steps all stopped in an input clock edge. At the typical corner the clk_ser
edges agree with a run at 10 ps steps to 1 ps.

.. list-table:: Clock tree alone with 5 ps steps
   :header-rows: 1

   * - Corner
     - vtail (V)
     - First clk_ser rise (ns)
     - Second rise (ns)
     - CPU s
   * - typ
     - 0.5522
     - 2.186
     - 5.379
     - 10.7
   * - slow
     - 0.6060
     - 2.483
     - 5.665
     - 13.4
   * - fast
     - 0.5042
     - 1.992
     - 5.188
     - 13.0
   * - cold
     - 0.6032
     - 2.437
     - 5.627
     - 12.4
   * - hot
     - 0.5075
     - 2.831
     - 6.028
     - 14.6

At the typical, slow and hot corners vtail is the driver level's value at that corner. At the
fast and cold corners it is the gate of a unit sink carrying 100 uA, which lies within 2 mV of
the driver level's value at the other three corners. The CPU seconds are the clock run's
alone.

Still open
----------

The tree's own operating point needs dynamic gmin stepping at every corner, and it meets a NaN
on the way. At the slow corner with vtail 0.5% or 2% high, and at the hot corner with vtail 1%
low, every stepping method then failed on NaN and there was no operating point. The whole lane
takes steps of up to 50 ps through the same clock edges.
