Driver level operating point
============================

The driver level (ip/levels/driver.sp) holds the predrivers, output stage, pads, both current
DACs, tap_bias, bias, bandgap, reference, detectors, sense_select and comparator, about 7100
equations in ngspice. The cal bench finds its operating point once a decision and the devices
bench once a state, so the time and the reliability of that point set the cost of both benches.

Status
------

With the kit's default options no operating point of the level is found by a direct Newton
iteration at any corner. Every one falls back to dynamic gmin stepping after a NaN in the first
iteration, which the npn13G2 self-heating limiter reports as "The temperature limiting function
received NaN". The runs below are the level's operating point with static data (main pair on,
pre and post at zero units) at the plan's codes for each corner, run with lanedeck.driver_state
or with blocks removed from a copy of the level, on the blocks as they stood on 2026-12-21.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level, or part of it
     - CPU s
     - Result
   * - typ
     - whole level
     - 17.7
     - dynamic gmin
   * - slow
     - whole level
     - 18.2
     - dynamic gmin
   * - fast
     - whole level
     - 59.9
     - dynamic gmin
   * - hot
     - whole level
     - 23.9
     - dynamic gmin
   * - cold
     - whole level
     - over 1200
     - stopped after 1200 CPU s, not finished
   * - cold
     - without sense_select and comparator
     - 727
     - dynamic gmin, true gmin and source stepping failed, found by the transient start
   * - cold
     - bandgap replaced by a 1.2 V source
     - 78.6
     - dynamic gmin
   * - cold
     - without bandgap, reference, detectors, sense_select and comparator
     - 76.3
     - dynamic gmin
   * - cold
     - bias, both DACs and tap_bias alone
     - 49.1
     - dynamic gmin
   * - cold
     - predrivers, output stage, pads and tap_bias, DAC currents and tail bias from sources
     - 2.9
     - dynamic gmin

The slow and hot rows ran with pair keepers in place of the output stage's emitter bleeds (see
Failures met), the others with the bleeds.

The bandgap turns the cold corner from about 80 s into a failure of every stepping method, and
the bias chain with both DACs takes most of the remaining time. At typ the bias block alone
converges directly (0.5 s). Bias with either DAC needs gmin stepping, and so does a current DAC
alone with an ideal 30 uA reference (or a 27 kohm resistor) and its output on a 2 V source. With
the iteration limit at one, every node of that DAC is NaN after the first iteration, so the NaN
comes from a device evaluation at ngspice's initial point, not from a slow iteration.

The point is also sensitive to rounding. With the pair keepers, the cal deck at typ, modulation
683 and sink 256 with the data at its crossing level was found in 13 to 25 CPU s with its code levels written as 1.2
and 0.0 and not found at all (75 CPU s) with the same levels written as 1.2000 and 0.0000. A
valgrind run on the current DAC alone reported no memory error while its first iteration still
gave NaN.

Taken alone, each unit testbench's operating point at the cold corner needs dynamic gmin
stepping except the peak detector's (bandgap, reference, bias, current_dac, output_stage,
predriver, tap_bias, cm_detector, sense_select and comparator). The comparator's, which has no
npn13G2, does not converge directly in 2000 iterations at the cold corner and does at typ. Its
output latch holds in reset with both drivers off and only the weak keepers on out and outb.

Where the NaN comes from
------------------------

The kit's PSP103 model is compiled from Verilog-A with no voltage limiting, so ngspice's first
Newton step from its zero start is taken on the MOS devices' linearisation at zero bias. A node
that only MOS channels hold, and into which a current is driven, then lands at roughly the
current over a picoamp conductance. A single sg13_lv_nmos diode fed by 100 uA needs 62 iterations
at typ, and with 1 mA it falls back to gmin stepping. The npn13G2 model evaluates its
self-heating from the same solution and reports the NaN.

Runs of 2026-12-21 at typ on the current DAC alone, with every code bit high:

.. list-table::
   :header-rows: 1

   * - Part of the DAC
     - Result
   * - gate and cascode lines (the three npn13G2 and two diodes)
     - direct
   * - level shifters and predecode alone, no npn13G2
     - direct
   * - level shifters, predecode and segment decode, no npn13G2
     - direct, 94 of ngspice's 100 iterations
   * - the same with one npn13G2 whose collector is on vdd
     - NaN, dynamic gmin
   * - the same with an npn13G2 that does not touch vdd
     - direct

The npn13G2 shares no node with the decode logic but vdd, which a source holds, so the NaN
arrives through the rounding of the linear solve while the logic's nodes sit at extreme values.
The CMOS logic of the DAC, the comparator's latch and the TSPC stages all need many iterations
for this reason, and any npn13G2 on the same supply can turn that into a NaN.

Nodesets help only when they are close. The driver level's operating point at typ, started from
nodesets of its own solution, converged directly in 4.5 CPU s against 11.5 s from zero. Started
from the typical solution, the slow corner failed every stepping method (722 s, where it needs
18 s from zero), hot took 92 s and cold failed after 524 s. With the cold corner's models and
supply, the point was found at -10 C in 114 s and failed at 27 C after 686 s, so whether a
corner converges is close to chance and no small change of the circuit was found to fix it.

The model bench's runs (driver level, channel and far end) go again from nodesets of the driver
level's own operating point with every tap at rest where their own start fails. At the hot corner
the pulse run failed every stepping method from its own start and ran through from them.

The same route did not help the cal bench. At the slow corner the swing decision with the pairs
swapped at modulation 768 and sink 320 failed every stepping method in a new process on its own.
The driver level alone (no far end) at that state was found by dynamic gmin stepping, and a new
process started from its nodesets failed every stepping method as well (runs of 2026-12-21), so
the cal bench keeps its restart without nodesets.

Failures met
------------

Pair emitters without a path. Pair keepers that ran only in burst idle replaced the 1 Mohm
bleeds on the output pair emitters for one set of runs. The emitter of a tap at zero units then
had no path to ground while the lane ran, and the cal bench's operating point at typ (modulation
683, sink 256, pre and post at zero) failed every stepping method, where the same deck with the
bleeds found it in 24 CPU s. The bleeds are back (see the output stage note).

Devices bench
-------------

The devices bench finds three operating points of the level (two with the data walked from one
to zero in eight steps, one in burst idle) and the operating point of every unit testbench. It was
run as ``build/venv/bin/python benches/devices.py --corner C --out FOLDER`` on the blocks of
2026-12-21 with the emitter bleeds in place.

.. list-table::
   :header-rows: 1

   * - Corner
     - bias-fed vce (V)
     - signal vce (V)
     - current per emitter (mA)
     - sg13_lv (V)
     - CPU s
   * - typ
     - 1.464
     - 1.695
     - 2.216
     - 1.20
     - 102
   * - slow
     - 1.479
     - 1.628
     - 1.647
     - 1.14
     - 131
   * - hot
     - 1.570
     - 1.672
     - 2.202
     - 1.26
     - 113

Each level run takes 15 to 35 CPU s at these corners, most of it in the first operating point.
At the typical and hot corners the worst bias-fed device is the cmos_to_cml testbench's xqcp, at
the slow corner the n-side pad keeper of the output stage in calibration. At the fast corner the
sweep steps need gmin stepping too, and in a run with the pair keepers the second level run (low
tail, register weights) was still going after 37 CPU minutes. The cold corner was not run, since
the level's operating point there does not finish (see above).
