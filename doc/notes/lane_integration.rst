Failures met while assembling the lane and the calibration path
===============================================================

Each entry is a failure seen when the transistor blocks first ran together, its cause and
the fix that is now in the benches or the blocks.

No operating point for the whole lane, and a slow start after power-up
----------------------------------------------------------------------

Failure: with the bias running, ngspice finds no DC operating point for the whole lane; gmin
and source stepping fail, and the transient operating point stopped on a NaN in the npn13G2
self-heating limit. Each of these ran without an operating point at the typical corner
(runs of 2026-12-20): every node of the driver level held at its own operating point (28
CPU minutes), the same with the bias block off (15), the plain lane with the reworked sense
path (10), the lane with tx_on low (6), the lane with its word source replaced by static
data (5), and every node held at the state of a power-up run (14). The driver level alone
converges in about 10 s. Starting from initial conditions without an operating point (uic)
fails at the first time point, because the devices' inner nodes (VBIC collector and base,
PSP gate and source) cannot be given initial values and start at zero.

A lane that powers up from zero supplies runs, but in a run of the driver level alone at the
typical corner the output stage's tails only started about 30 ns after the reference current,
whether tx_on rose at 11 ns or was high from the start. Each tail loop's 3 pF hold capacitor
(main_feed and its kin) starts from zero, and the modulation DAC's reference node rose by
90 mV between 14 and 26 ns, taking the DAC's mirror gate from 0.387 to 0.461 V; the first
swing was then over 1 Vpp differential and still settling at 38 ns. Holding the DACs' mirror
gates and the npn13G2 thermal nodes at their operating-point values through .ic does not
change this. Holding more nodes through bench conductances after the supply ramp and
releasing them at 5 ns stopped the run with a time step too small within 1.8 ns of the
release, in a predriver's gain pair or in the output stage's switching pair.

Fix: none yet. The lane bench powers up with the DACs' mirror gates and the driver's thermal
nodes at their operating-point values, and its compared bits fall before the output stage
has settled, so the data rows stand on the pending list. The next steps are a start-up aid
for the output stage's tail loops, which a burst wake also needs, and a look at the
modulation DAC's reference during start-up.

Far-end baseline
----------------

Failure: the far end's 10 nF coupling capacitors with 50 ohm terminations have a time
constant of about 0.5 us. Started uncharged, they took the pads' common mode, about
vdd - 0.5 V, as a step that had not decayed by the first compared bit. A series source at
that level, there from the start, then went wrong in a power-up: the pads start at zero with
the supplies, so the capacitors charged to minus the common mode, and the terminations drew
about 40 mA a side through the channel and held the pads near 1.33 V.

Fix: each coupling capacitor sits behind a series source that stands for the charge of a
link that has run for a millisecond; in a power-up it rises from zero with the supplies.
Both sides start equal, and the bench fails if the far-end baseline is more than 2 mV from
zero before the first compared bit.

Time step stall at the launch flip-flops
----------------------------------------

Failure: with an ideal source straight on vddl, the 32 kit flip-flops switching on the same
clk_ser edge drove the time step below its minimum.

Fix: both supplies reach the lane through a small source resistance into a bypass capacitor
(0.1 ohm and 100 pF on vddl, 0.02 ohm and 1 nF on vdd), as a real supply does.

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

Fix: each trial is now a batch ngspice run of its own. The header's fixed seed draws the same
mismatch in each run of a sample, which the bench's repeat test checks: the first trial is run
again at the end and must give the same decision and detector voltages.

Operating points of the calibration trials
------------------------------------------

Failure: with the default trapezoidal rule and no shunt, trials of the cal bench had no
operating point at the cold and fast corners at some codes (the Newton iteration stops at a
predriver's gain pair), and the run at hot stopped at the comparator's first clock edge with
a time step too small. With both DAC codes at zero the driver level has no operating point
that ngspice finds at all.

Fix, in part: a trial tries three settings in turn: gear integration with a 1 Tohm shunt on
every node (1 pA a volt), the same with noopiter, and the same with gmin at 1e-10; the bench
prints how many trials needed a second or third try. In the runs of 2026-12-20 this carried
every trial at typ, slow, fast and hot (three retries at fast), but at cold a trial with
modulation code 736 failed all three, so the cold corner has no calibration yet. The
searches start at mid-scale and never visited a zero code.
