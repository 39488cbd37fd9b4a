Failures met while assembling the lane and the calibration path
===============================================================

Each entry is a failure seen when the transistor blocks first ran together, its cause and
the fix that is now in the benches or the blocks.

No operating point for the whole lane
-------------------------------------

Failure: with the bias running, ngspice found no DC operating point for the whole lane; gmin
and source stepping failed, and the transient operating point stopped on a NaN in the npn13G2
self-heating limit. Each of these ran without an operating point at the typical corner
(runs of 2026-12-20): every node of the driver level held at its own operating point (28
CPU minutes), the same with the bias block off (15), the plain lane with the reworked sense
path (10), the lane with tx_on low (6), the lane with its word source replaced by static
data (5), and every node held at the state of a power-up run (14).

Cause: the serialiser has no operating point from ngspice's own start even alone. With its
clocks and data static it ran 27 CPU minutes through gmin stepping, source stepping and the
transient operating point and stopped at a cmos_to_cml cascode. Its two halves solve apart: the
TSPC ranks in 19 s by dynamic gmin stepping and the CML stages (level shifters, 8:4 muxes,
retimers and 4:1 muxes) in 15 s by true gmin stepping, but no single stepping schedule carries
both. The clock tree and the driver level each solve alone in seconds.

Fix: the lane bench solves each level alone, with the levels it hangs from as sources at their
own operating points: the driver level with static taps (its bias line feeds the other levels'
tails), the clock tree with the bench clocks held at their first level, the serialiser's TSPC
ranks with the first launch word, and its CML stages with the ranks' outputs. The voltages of
about 3000 nodes from these points are nodesets of the whole lane, whose operating point then
converges in plain Newton iterations, 77 s at typ. The CML divider comes out of the static point
balanced (its outputs equal to 0.1 mV), and the first clock edge resolves it within 0.2 ns.

A power-up is no substitute. The first bench powered up from zero supplies with .ic on the slow
nodes of the driver, but .ic holds its nodes only during the operating point at t = 0, where the
ramped supplies are still zero, so it cannot give the lane its running state.

Far-end baseline
----------------

Failure: the far end's 10 nF coupling capacitors with 50 ohm terminations have a time
constant of about 0.5 us. Started uncharged, they took the pads' common mode, about
vdd - 0.5 V, as a step that had not decayed by the first compared bit. An operating point with
static data charges them to the static far-end levels instead, whose difference would then
decay through the compared bits.

Fix: while the operating point is found, a bench switch holds each receiver node at half the
far-end difference with its own side's sign, so both capacitors start with the same charge,
the far end's common mode, as in a link that has carried balanced data for a long time. The
switches open within the first picosecond. The bench fails if the far-end baseline is more
than 2 mV from zero before the first compared bit; it read 0.016 mV at typ.

Time step stall at the launch flip-flops
----------------------------------------

Failure: with an ideal source straight on vddl, the 32 kit flip-flops switching on the same
clk_ser edge drove the time step below its minimum.

Fix: both supplies reach the lane through a small source resistance into a bypass capacitor
(0.1 ohm and 100 pF on vddl, 0.02 ohm and 1 nF on vdd), as a real supply does. The lane bench
now drives the serialiser from launch latches instead of the flip-flops.

Event-driven launch sources doubled the time points
---------------------------------------------------

Failure: launch sources built from XSPICE parts (an adc_bridge on clk_ser, a d_state machine
holding the words and dac_bridge outputs) made the lane cost 7.8 CPU s a bit. In a run of the
clock tree alone for 10 ns, one adc_bridge on a constant node raised the accepted time points
from 1219 to 2165 and the rejected ones from 64 to 584, although it never switched. The cause
inside ngspice was not found.

Fix: the launch latches are analog bench parts (a hold capacitor behind a smooth switch on a
delayed copy of clk_ser for each bit); over the same 3 ns of the lane they need 2955 Newton
iterations against 4149 with the XSPICE sources.

Time step too small after a NaN in the npn13G2 self-heating model
------------------------------------------------------------------

Failure: six runs stopped with a time step too small right after ngspice reported "The
temperature limiting function received NaN": five lanes at an npn13G2 follower of sense_select
(xqemitn), and a run of the clock tree alone at the tail of cml_to_cmos (xqstail). Four of the
lanes had clocks without breakpoints and stopped between 80 and 132 ps, the fifth had
``chgtol=1e-13``, and the clock-tree run allowed 50 ps steps. The same decks with the pulse
clocks, the default tolerances or steps of at most 10 ps ran through. The cause inside the model
is in the clock tree note: the self-heating model gives NaN once an iteration drives a device's
thermal node roughly 450 K above ambient, and ngspice replaces such a NaN only once a process.

Fix: the lane bench keeps the pulse clocks, whose breakpoints shorten the step at every clock
edge, and ngspice's default tolerances; its run of the clock tree alone, which times the launch
data, takes steps of at most 5 ps (10 ps stopped at the slow and hot corners, clock tree note).

Slow comparator inputs
----------------------

Failure: in the first closed calibration at typical the decisions did not follow the codes:
the sense path's buffers needed 85 to 190 ns to settle, far longer than a trial. The note on
the sense select block gives the redesign, whose inputs settle within 8.3 ns.

Crashes of the shared-library session
-------------------------------------

Failure: the first cal bench kept one ngspice session in its shared library for all trials,
altering the code sources between transient runs. Under the sign-off runner, runs at every
corner stopped with a segmentation fault, and one mismatch sample with a heap error
("free(): invalid next size") after nine trials. The cause inside the library was not found.

Fix: the cal bench runs one ngspice process a sample in pipe mode (``ngspice -p``), which
takes its commands on stdin, and the shared library is not used. The deck is parsed once, so
the header's fixed seed draws one mismatch for every decision of the sample, and the bench
repeats its first decision at the end and requires the same decision and detector voltages.
The note on the cal bench gives the details.

Operating points of the calibration trials
------------------------------------------

Failure: with the default trapezoidal rule and no shunt, trials of the cal bench had no
operating point at the cold and fast corners at some codes (the Newton iteration stops at a
predriver's gain pair), and the run at hot stopped at the comparator's first clock edge with
a time step too small. With both DAC codes at zero the driver level has no operating point
that ngspice finds at all.

First fix, since withdrawn: a trial tried three settings in turn (gear integration with a
1 Tohm shunt on every node, the same with noopiter, the same with gmin at 1e-10). A structure
that needs a node shunt or a special option to converge is to be redesigned rather than
propped up, so the settings are gone: the cal bench runs with the kit's default options, and
the driver's bias chain was reworked as plain degenerated mirrors (notes on the output stage,
tap bias, current DAC and bias block). Every operating point of the driver level still needs
dynamic gmin stepping, and at the slow and cold corners some decisions still find none; this
stands open in the pending list (cal_convergence).
