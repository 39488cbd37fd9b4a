Start bench
===========

The start bench (``benches/start.py``) powers up the driver level from zero supplies and reports
how long its bias nodes take to settle after the reference current switches on. It also reports
the supply current of every block in the driver level's operating point.

Bench
-----

The deck holds a copy of the driver level in which every instance takes vdd and vddl through a
zero-volt source of its own, so each block's current is read directly. Data is static, tx_on is
high, and the codes are those of the plan at the corner (``plan_codes``) with the FFE register
values (pre 1, post 10). The predriver inputs sit at vdd and vdd - 0.3 V behind 150 ohm, the
4:1 muxes' loads.

.. list-table:: Sequence
   :header-rows: 1

   * - Time
     - Event
   * - 0 to 100 ns
     - vdd, vddl, the codes, on, tx_on and the data levels ramp from zero
   * - 400 ns
     - the 100 uA reference current rises in 0.5 ns, from its 10 Mohm source
   * - 480 ns
     - end of the run

The bandgap and the reference run from the supply alone and have 300 ns to start before the
reference current arrives. Time steps are held to 1 ns at most. In a comparison at the typical
corner, 0.5 ns steps moved every settling time by less than 0.2 ns, and the pre tail's by 0.6 ns.

One ngspice process first finds the operating point with every source at its final value, then
runs the power-up. A node's settling time is the time from the reference current's edge to its
last entry into a band of 1% of its operating-point voltage. A node that ends the run outside
its band has not settled within the run, and its time is printed as the run's 80 ns, a lower
bound. A node missing from either analysis fails the bench, as does a failed run.

.. list-table:: Bias nodes
   :header-rows: 1

   * - Block
     - Nodes
   * - bias
     - vtail, idacm, idacb, the DAC reference mirror gate
   * - current_dac
     - gate and cascode lines of both DACs
   * - tap_bias
     - input diode (ibkeep), the three outputs
   * - output_stage
     - tail, sink and keeper base lines, the cascode line, ibsink, and the tail and sink
       degeneration nodes, where 1% of the node is 1% of the current
   * - reference
     - vbg, bleed, thrcm, thrpk

``bias_settle_ns`` is the largest of these times and ``bias_settle_node`` names its node. Each
bias-block node's overshoot is printed as a share of its final value.

Results
-------

The figures below were taken with a reference whose thresholds had no buffers. That design was
taken back because the driver level lost its operating point at the cold corner (reference note),
so the reference's own nodes now settle as the note on the reference describes, and the other
nodes as below.

Runs of ``python3 benches/start.py --corner C --out DIR`` at each corner, with the codes of the
plan and the FFE register values. Times are from the reference current's edge. A node still
outside its band after the run's 80 ns is printed at 80 ns and counted in
``bias_settle_beyond_run``.

.. list-table:: Settling within 1% (ns)
   :header-rows: 1

   * - Node
     - typ
     - slow
     - fast
     - cold
     - hot
   * - modulation and sink codes
     - 712, 323
     - 603, 78
     - 886, 713
     - 752, 412
     - 689, 270
   * - bias block, slowest (idacb)
     - 9.0
     - 11.7
     - 7.4
     - 9.7
     - 9.3
   * - DAC gate and cascode lines, slowest (sink DAC gate)
     - 10.0
     - 12.9
     - 8.3
     - 10.6
     - 10.4
   * - vbg, bleed, thrcm
     - 0
     - 1.9
     - 0
     - 0
     - 0
   * - tap_bias, slowest (ibpre)
     - 23.7
     - 32.9
     - 19.1
     - 24.6
     - 23.9
   * - main tail current
     - 20.7
     - 26.6
     - 16.3
     - 20.8
     - 20.9
   * - pre tail current
     - 29.9
     - 39.9
     - 44.6
     - 33.1
     - 28.5
   * - sink current
     - 24.2
     - 54.2
     - 36.2
     - 23.7
     - 28.9
   * - thrpk
     - beyond 80
     - beyond 80
     - 79.3
     - beyond 80
     - 63.6
   * - bias_settle_ns
     - 80
     - 80
     - 79.3
     - 80
     - 63.6
   * - CPU seconds
     - 52.9
     - 61.1
     - 146.0
     - 400.6
     - 59.0

The bias block, both DACs and the reference settle within 13 ns at every corner, and no node of
the bias block overshoots by more than 0.1%. The row fails at every corner on nodes beyond them.

* thrpk is vcm + 0.2 V and cannot settle before vcm. The common-mode detector averages the pads
  on a 2 pF midpoint behind 11 kohm, a time constant of 22 ns, and vcm moves by about 0.15 V
  when the tails start. A run at typ with a 0.25 pF midpoint brought thrpk to 35 ns.
* The tap_bias input diode and the units on its gate (about 770 um² of hv gate with the
  keepers' feed) are slewed by the modulation DAC's current, 167 uA at typ, so ibkeep takes
  16 ns. A run at typ with units of 4 um by 0.5 um, with the sink feed halved the same way,
  brought the main and post tails to 11 to 12 ns and the pre tail to 24 ns, while the sink current
  moved from 24 to 31 ns.
* The pre tail's reference gets 1/32 of the DAC current and charges its stack from ground, so
  the pre tail starts about 20 ns after the edge.
* The sink feed in the output stage is slewed by the bias DAC's current, only 6 uA at the slow
  corner (code 78), so ibsink takes 37 ns there.

Faster bias tried and taken back
--------------------------------

One revision tried the reference without its threshold buffers (as in the revision before the
present one), tap_bias transmission gates 1 um wide, the output stage's sink feed in 5 um by
0.5 um units and its pre helper with eight load emitters, first with a 0.25 pF midpoint in the
common-mode detector and then with its 2 pF. Runs on those blocks, each
``build/venv/bin/python benches/start.py --corner C --out DIR``:

.. list-table:: Settling within 1% (ns)
   :header-rows: 1

   * - Corner, midpoint
     - thrcm
     - thrpk
     - main tail
     - pre tail
     - sink
     - CPU s
   * - typ, 0.25 pF
     - 0
     - 40.9
     - 21.0
     - 30.9
     - 30.0
     - 48.0
   * - slow, 0.25 pF
     - 34.8
     - 53.3
     - 26.6
     - 30.8
     - 30.9
     - 64.2
   * - hot, 0.25 pF
     - 0
     - 42.2
     - 20.5
     - 24.8
     - 21.4
     - 61.1
   * - typ, 2 pF
     - 0
     - beyond 80
     - 21.0
     - 30.9
     - 30.0
     - 48.1
   * - slow, 2 pF
     - 1.9
     - beyond 80
     - 26.6
     - 30.8
     - 30.9
     - 67.9
   * - hot, 2 pF
     - 0
     - 69.8
     - 20.5
     - 24.8
     - 21.4
     - 60.8

At the fast corner with the 2 pF midpoint the power-up stopped 5 ns after the reference
current's edge with a time step too small at the main predriver's follower (287.7 CPU s), where
the same bench on the committed blocks ran through (bias_settle_ns 80, 196.8 CPU s). With the
0.25 pF midpoint the cal bench at typ ended 11.7 mV below the common-mode target (swing
829 mVppd), while the lane bench at typ gave no errors in 128 bits and a 166.7 mV eye, and the
model bench gave 0.393 UI of timing margin at typ and 0.409 UI at hot. Neither failure was traced
to one change, and the revision was taken back.

Three findings from these runs hold for the committed blocks too:

* thrpk follows vcm, which follows the pads through the detector's 22 ns midpoint after they
  fall by about 0.5 V at the tails' start. With 0.25 pF, vcm fell at about 30 mV/ns, as fast as
  the detector's two bleed units pull it, and thrpk trailed it through its 20 kohm resistor.
* The tails' and sinks' degeneration nodes are stiff (a few ohms against a few hundred fF), and
  at the bench's 1 ns steps the trapezoidal rule leaves an alternation on them from step to step.
  At typ it was 1.8% of the sinks' 52 mV and 0.9% of the pre tail's 14 mV 20 to 40 ns after the
  edge, while the base lines moved by less than 0.2%. In one variant the same deck gave the pre
  tail 31.4 ns with 1 ns steps and 17.9 ns with 50 ps steps.
* Shorter tap_bias units (8 um or 4 um by 0.5 um), a split with eight diode units and outputs of
  four times the input, a cascode under the thrpk copy, and a detector and replica at four bleed
  units each left the slow corner's operating point unfound within 150 s, where it takes 23 to
  28 CPU s. Whether the level converges is close to chance (driver level note).

Cost
----

The run at typ takes 39 to 53 CPU s (two runs on a shared machine), against 0.5 CPU minutes in
the plan, in 516 time points. At -40 C the run has as many time points but each costs more
(0.28 s at fast and 0.77 s at cold against 0.10 s at typ), most of it in the sparse matrix
factorisation. The ramp alone at the fast corner took 716 Newton iterations and 45 s of
factorisation. Steps of 2 ns halved the time points but moved the pre tail's and the sinks'
settling by more than 20 ns, so the steps stay at 1 ns.

Supply current at typical
-------------------------

Currents of each instance in the operating point at typ (``start.typ``), beside the plan's
energy table. The 100 uA reference current comes from the bench and is not counted. vddl draws
8 uA, all in the comparator.

.. list-table::
   :header-rows: 1

   * - Block
     - Instances
     - vdd (mA)
     - Plan (mA)
   * - output stage (tails 16.7, sinks 5.0)
     - xout
     - 24.10
     - 21.7
   * - predrivers
     - xdrivepre, xdrivemain, xdrivepost
     - 7.89
     - 6
   * - bias, DACs, tap_bias, bandgap, reference, detectors
     - xbias, xdacmod, xdacsink, xsplit, xbandgap, xref, xpeakp, xpeakn, xcommon
     - 1.49
     - 2
   * - sense_select
     - xselect
     - 0.22
     - in the 4:1 mux row
   * - total
     -
     - 33.70 (84.3 mW)
     - 29.7

Of the bias-side blocks, the bias block draws 0.52 mA, the modulation DAC 0.33 mA, tap_bias
0.34 mA, the bias DAC 0.16 mA, the bandgap 0.06 mA and the reference 0.06 mA.

Failures
--------

With the predriver inputs driven from ideal sources, the operating point at the slow corner
failed after gmin and source stepping, and the power-up at the fast corner stopped 4.7 ns after
the reference current's edge. Both named the gain pair of the pre tap's predriver, after
ngspice reported a NaN in the npn13G2 self-heating model. With the 150 ohm source of the
muxes' loads the slow operating point is found with dynamic gmin stepping and both runs go
through.
