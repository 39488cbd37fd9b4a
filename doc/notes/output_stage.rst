Output stage
============

Design
------

Three npn13G2 pairs share the pads, the pre and post pairs wired inverted, and each pad has an
rsil termination of 46.0 ohm to vdd at 27 C on the typical sheet. Every tail, pad sink and keeper
is a degenerated npn13G2 mirror of its input current with a beta helper and no other loop. There
is no hold capacitor, no trickle current and no master or feed stage between an input and a
tail.

A mirror copies its input only at equal current density, so each tail has one reference emitter
against 100 tail emitters (ten Nx=10 devices) and the same degeneration unit under every
emitter. With fewer tail emitters (25, say) and the ratio made up by degeneration, the copy falls
back to the emitter ratio as the current drops, which at one unit of pre would be a factor of
four off. At the 24 mA full scale the main tail runs at 0.24 mA per emitter with 0.14 V of
degeneration, and at the trained swing at about 0.1 V.

The input current flows through a diode-connected npn13G2 into the reference collector. The
helper's base sits on the input node, two vbe and the degeneration above ground, and the diode
takes one of the two vbe off the reference, so neither device sees more than about 0.9 V. The
reference therefore runs near the tail's own collector voltage. A diode-connected copy of three
reference emitters on the helper's emitter (the drive line) makes the helper carry three times
the input current, which keeps the helper's pole above the loop's crossover at every current.
The helper collectors share one node, a diode and 215 ohm below vdd.

The keepers copy the tap_bias input diode through 32 pMOS units of its own size, so their
reference carries I(in), and the keepers carry 50 x I(in) per pad under the pad cascodes. The
pad sinks copy four times the bias DAC current, which the DAC pulls through a pMOS diode as
before, into 25 emitters per pad.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - prep, pren, mainp, mainn, postp, postn
     - pair bases from the predrivers
   * - ibpre, ibmain, ibpost
     - tail inputs, sourced by tap_bias; each tail is 100 times its input
   * - ibsink
     - pMOS diode that the bias DAC pulls; each pad sink is 100 times that current
   * - ibkeep
     - gate of the tap_bias input diode; each keeper is 50 x I(in) in burst idle
   * - tx_on
     - 1.2 V logic, high runs the tails
   * - padp, padn
     - pads, with the terminations to vdd
   * - vdd, gnd
     - supply

Burst idle
----------

With tx_on low, a gate unit of 25 hv nMOS per tail parts each tail base line from its drive
line and a switch grounds the base line, while the keeper line is joined to its drive line. The
references and helpers keep running, so the drive lines stay at their working level. A gate
unit of a hundredth of the size sits between every drive line and its reference base, so the
reference sees the same drop as the tail. The level shift makes idle fall before run rises, so
that at the wake no base line is grounded while its helper charges it. Each pair emitter has a
1 Mohm rhigh resistor to ground, because an idle tail otherwise took its collector from the
higher base and sat at 1.65 V at the hot corner.

Results
-------

The unit testbench (benches/blocks/output_stage.sp) sets the tail for 400 mV per side into the
termination beside a 50 ohm line and the sink for vdd - 0.5 V, from a copy of the termination.
Tap_bias is stood in by pMOS units on the input diode and the predriver by followers at its
density. The figures below are the worst over five operating points: data either way at the
reset weights (pre 1, post 10), calibration (pre 0, post 0), the widest split (pre 7, post 15)
and burst idle. The transient steps every DAC current by 10%, then runs data with the weights,
20 ns into burst idle and the wake.

.. list-table:: Unit testbench at each corner
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold
     - hot
   * - tail against 100 x input, worst (%)
     - 0.38
     - 1.06
     - 0.18
     - 0.85
     - 0.44
   * - sink against 100 x input, worst (%)
     - 0.28
     - 0.47
     - 0.40
     - 1.58
     - 1.29
   * - keeper against 50 x I(in) per pad (%)
     - -0.28
     - -0.86
     - -0.11
     - -1.49
     - 1.10
   * - pad common mode, idle against data, dc (mV)
     - 0.36
     - 0.11
     - 0.49
     - 1.37
     - -0.69
   * - pad common mode, idle against data, transient (mV)
     - 2.08
     - 2.47
     - 1.96
     - 2.49
     - 2.35
   * - tail settling to 1% after a 10% step, up and down (ns)
     - 3.6, 3.6
     - 4.0, 3.9
     - 3.1, 3.1
     - 3.3, 3.4
     - 3.9, 3.8
   * - swing within 5% after tx_on rises (ns)
     - 1.95
     - 2.45
     - 1.95
     - 2.95
     - 2.95
   * - swing overshoot at the wake (%)
     - 5.0
     - 4.2
     - 1.6
     - 13.2
     - 7.5
   * - worst vce, bias-fed (V)
     - 1.40
     - 1.27
     - 1.50
     - 1.55
     - 1.38
   * - worst vce, signal, highest and lowest (V)
     - 1.63, 0.87
     - 1.60, 0.69
     - 1.66, 1.01
     - 1.75, 1.03
     - 1.49, 0.69
   * - block supply with data (mA)
     - 23.3
     - 16.4
     - 34.2
     - 25.6
     - 22.0

The highest bias-fed vce at the cold corner is the pad cascode on the high pad in calibration.
At the typical corner the block draws 23.3 mA against 21.7 mA of tails and sinks; the references,
helpers and level shift take the rest. The return-loss bench gives a pad load of 128 fF (typ),
130 fF (slow) and 108 fF (fast) and sdd22 of -14.4, -11.5 and -11.6 dB.

Notes
-----

The first testbench drove the tail inputs from ideal current sources and stood in for an empty
tap_bias group with a pMOS of zero units. The zero-unit device left its internal source node
without any conductance and ngspice stopped on a singular matrix in calibration. The
testbench now keeps one unit and turns it off with its gate at vdd, as tap_bias does.

The first gate drive pulled the shifted tx_on node up through 200 kohm and ran three inverters.
In burst idle at the fast corner every node ended in NaN after dynamic gmin, true gmin, source
stepping and the transient start had failed in turn. The present drive, a weak pMOS in place of
the resistor, converges in every state at every corner. Every operating point of the testbench
still needs dynamic gmin stepping, and ngspice's self-heating limiter reports one NaN in each
run. The limiter resets that NaN only the first time in a process, so a deck with many operating
points can still fail on a later one.

At the first wake, with each helper at 1.1 times its input and a gate of 100 units, the swing
overshot by 47% at the typical corner. Three load emitters on each drive line settled the main
and post tails within 2 ns, but the pre tail at one unit still rose to 3.3 times its current and
took 14 ns. The 100-unit gate kicked its drive line up through the overlap capacitance, and a
16 uA helper, which can only source, could not pull the line back. With 25 units the kick is a
quarter, and the swing is within 5% in under 3 ns at every corner.

The sinks and keepers put about 150 fF on each cascode emitter. With the cascode base held only
by a diode at 20 uA, that capacitance reached the pad through the cascode and the pad load was
200 fF at the typical corner. A 1 pF MIM capacitor on the cascode line brought it to 128 fF.

In calibration a helper whose tail is at zero units sits with its drive line near 0.2 V, and
with its collector one vbe below vdd it reached 1.68 V at the hot corner. The 215 ohm under the
helper diode lowers the helper supply by about 0.1 V, which holds that helper at 1.55 V and
leaves the main helper 0.37 V at the cold corner.

That supply holds a zero-unit helper down only while some tail or the sink draws current through
the helper diode and its 215 ohm. With the modulation and bias codes both at 0 none does, the
helper supply rises toward vdd, and every helper passes 1.6 V except at the cold corner. The pads
also rise once the tails stop, and the reference's peak-threshold sinks, whose collectors follow
the common-mode detector, pass 1.6 V at the fast and hot corners even with the bias code at 302.
The figures below are DC operating points of the driver level at pre 1, post 10, data one and
tx_on high, written by the devices bench's own deck functions and run outside the benches on
2026-12-21 (worst bias-fed Vce and the device that set it, and the peak-threshold sinks of the
reference at codes 0 and 0).

.. list-table::
   :header-rows: 1

   * - Corner
     - codes 0 and 0, worst
     - codes 0 and 0, peak-threshold sinks
     - codes 0 and 302, worst
   * - typ
     - 1.783 V, pre helper
     - 1.674 V
     - 1.557 V, peak-threshold sink
   * - slow
     - 1.815 V, pre helper
     - 1.667 V
     - 1.517 V, peak-threshold sink
   * - fast
     - 1.690 V, pre helper
     - 1.689 V
     - 1.603 V, peak-threshold sink
   * - cold
     - 1.566 V, keeper helper
     - below 1.5 V
     - 1.569 V, pad cascode
   * - hot
     - 1.989 V, pre helper
     - 1.920 V
     - 1.792 V, peak-threshold sink

Code 0 lies outside the calibration range, which the devices bench runs at both ends, and the
bring-up leaves its safe codes, not 0, when it fails. No circuit was changed. The interfaces
chapter and the datasheet state the condition under which the bias-fed limit holds.

Pair keepers in place of the bleeds. The 1 Mohm bleeds are a trickle current, so they were
replaced by pair keepers: four of the hundred keeper emitters (two on the main pair emitter, one
each on pre and post, 48 under each pad cascode), mirrored from the keeper reference and run only
in burst idle. The unit testbench passed at all five corners with them (idle tails at 1.21 V at
the hot corner, worst bias-fed vce 1.56 V, keepers within 1.5% of the tail). In the driver level
they failed. A tap at zero units has no tail current while the lane runs, and in calibration
(pre and post at zero) its pair emitter then had no path to ground at all. The pre and post tails
sat at 1.56 V at the hot corner in the devices bench, and the cal bench's operating point at typ,
modulation 683 and sink 256, failed every stepping method (75 CPU s) where the same deck with the
bleeds found it in 24 CPU s. The bleeds are back. A zero-unit tap's emitter can only be held by a
current through its pair, so removing them needs a change in how a tap at zero units is turned
off, which has not been designed.

Start-up trial. A sink feed in 5 um by 0.5 um units brought the sink's base line within 1% at
13.2 ns instead of 18.9 ns at typ, and the sink current at slow within 30.9 ns instead of 54.2 ns,
and eight load emitters on the pre helper went with it. The revision was taken back because the
start bench's power-up at the fast corner stopped with a time step too small (start note). The
degeneration nodes read the trapezoidal rule's alternation at the start bench's 1 ns steps,
which is described in the start note.
