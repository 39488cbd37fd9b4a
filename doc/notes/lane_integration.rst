Failures met while assembling the lane and the calibration path
===============================================================

Each entry is a failure seen when the transistor blocks first ran together, its cause and
the fix that is now in the benches or the blocks.

No operating point for the whole lane
-------------------------------------

Failure: with the bias running, ngspice found no DC operating point for the whole lane; gmin
and source stepping failed, and the transient operating point stopped on a NaN in the npn13G2
self-heating limit. Holding every node of the driver level at its own operating point did
not help within 28 CPU minutes, nor did holding it with the bias block off and every CML tail
off (15 CPU minutes), nor the plain operating point with the reworked sense path (10 CPU
minutes), nor starting from zero with the supplies at full value (the first time
point failed in a cmos_to_cml cascode). The driver level alone converges.

A lane that powers up from zero supplies does run, but its output stage only starts about
30 ns after the reference current: the npn13G2 thermal nodes and the bias nodes fed by a few
uA take that long, and the current DACs' mirror gates, which settle in about a microsecond,
drifted by 70 mV on the way, so the first swing was twice the trained one.

Fix: a lane run has two parts. The lane first powers up for 4 ns (ten clock periods): both
supplies ramp from zero in 1 ns, the clock lines follow the supply, and the reference current
turns on with a 0.5 ns edge at 1.2 ns; by then the bias block, clock tree and serialiser run.
The data run then starts from that state as it stands (uic), with every node of the driver
level but the bias block's taken from an operating point of the driver level alone, at the
trained codes with tx_on high, as in a lane that has been powered for a while. In a run of
the driver level alone with its nodes held this way and the bias block starting from off,
the swing came up 1 ns after tx_on and held within 0.2% from 14 ns on.

Far-end baseline
----------------

Failure: the far end's 10 nF coupling capacitors with 50 ohm terminations have a time
constant of about 0.5 us. Started uncharged, they took the pads' common mode, about
vdd - 0.5 V, as a step that had not decayed by the first compared bit.

Fix: each coupling capacitor sits behind a series source at the expected pad common mode,
which stands for the charge of a link that has run for a millisecond. Both sides start equal,
and the bench fails if the far-end baseline is more than 2 mV from zero before the first
compared bit.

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

Operating point at a zero modulation code
-----------------------------------------

Seen, not fixed: with both DAC codes at zero the driver level has no operating point that
ngspice finds (the predriver's gain pair is where the Newton iteration stops). The searches
start at mid-scale and never visit zero in the runs so far; a search that walks to a DAC end
would meet it. It stands on the pending list.
