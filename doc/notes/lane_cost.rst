Cost of the lane bench
======================

The lane bench runs the whole transistor lane, pads, channel and far end for about 240 bits in
one ngspice process, after a few short runs of its parts: the launch flip-flop's own run, an
operating point of each level and of each serialiser block, and a run of the clock tree alone.
The cost of the long run is the number of Newton iterations times the time an iteration takes,
and both are set by the lane rather than by the bench. The figures below are from runs at the
typical corner with the reworked driver level unless a line says otherwise. CPU seconds were
read from the child process's resource usage and from ngspice's ``rusage all``. The machine was
shared with other runs, so the time of an iteration varied by about 20% between runs, while the
counts of time points and iterations do not.

Where the time goes
-------------------

A run of 23 ns (100 bits of pre-roll, 128 compared bits and two bits of margin) took 1154 CPU s
of transient after a 77 s operating point: 4871 accepted and 316 rejected time points, and 21980
Newton iterations. That is 21 time points and 95 iterations a bit, 4.2 iterations a time point
and 52 ms an iteration.

An iteration spends about two thirds of its time evaluating devices and the rest in the sparse LU
factorisation and solve of 17504 equations. The loads of the levels come from short runs of each
level alone:

=======================  =========  ============================  =========================
Part                     Equations  Device evaluation, ms a step  Devices
=======================  =========  ============================  =========================
serialiser               9555       20.8                          1240 MOS, 330 npn13G2
driver level             6879       10.8                          800 MOS, 80 npn13G2
clock tree               730        1.3                           74 MOS, 30 npn13G2
whole lane               17504      34.4, and 12.1 to factor,
                                    4.3 to solve
=======================  =========  ============================  =========================

The serialiser's 24 TSPC muxes hold about 1150 of its transistors and are the largest single
share. Every PSP transistor of the kit brings internal nodes into the matrix, which is why the
lane has more equations than its netlist has nodes.

The time step is set by truncation error. The median step is 3.7 ps, and steps longer than
5 ps cover three quarters of the run, so the 5 ps cap of the first bench would have taken about
7400 time points instead of 4871. A third of the time points fall within 5 ps after a breakpoint
of the 2.5 GHz clock sources (two a quarter period, at the start and the end of each 25 ps edge),
where ngspice restarts with a short first-order step. The clock tree alone, on the same sources,
takes as many time points as the whole lane with static data.

Pre-roll
--------

In the run above the far end carried PRBS7 from 9.75 ns after the clocks started, and the pads
from 7.2 ns. Until then the serialiser empties the state it held in the operating point: the
first word launched is the one that follows the static word, on the first rising edge of clk_ser
at 2.2 ns. The bench compares from 110 bits (11.05 ns), which leaves 13 bits of margin after the
fill, and its tail window, the ten bits before the first compared bit, lies after the fill too.

What each change bought
-----------------------

==============================================  ================================================
Change                                          Effect, measured
==============================================  ================================================
start from an operating point of the whole      the tails are at their operating point from the
lane instead of a power-up                      start, so the pre-roll is the serialiser's fill
                                                and the channel (110 bits) instead of 220
no 5 ps cap (``tran 5p``), steps from           4871 time points against about 7400 with the
truncation error, at most 50 ps                 cap, from the step sizes of the same run
32 launch flip-flops replaced by latches        the kit cells alone add 3657 equations and
                                                13.8 ms of device evaluation an iteration, about
                                                40% on top of the rest of the lane
launch latches of analog bench parts instead    on the first 3 ns of the lane (first driver
of XSPICE bridges and a state machine           level), 2955 iterations against 4149, and the
                                                whole lane at 5.4 CPU s a bit against 7.8
==============================================  ================================================

Settings tried and not kept, each on the first 3 ns of the lane with the launch latches and the
first driver level (629 accepted and 39 rejected time points and 2955 iterations without them):

=====================================  ======================================================
Setting                                Result
=====================================  ======================================================
``reltol=2e-3``                        614 and 18 time points, 3347 iterations
``trtol=14``                           594 and 12 time points, 2735 iterations
``method=gear maxord=2``               729 and 87 time points, 3594 iterations
``chgtol=1e-13``                       stopped at 0.56 ns, time step too small
clocks from the trapezoid's Fourier    stopped at 96 ps, time step too small (as did three
series up to the 15th harmonic, which  runs with tanh-shaped clocks)
set no breakpoints
KLU solver (``.options klu``)          stopped before the first time point, "out of memory"
=====================================  ======================================================

The stops are described in the note on failures met while assembling the lane.

Step control
------------

The bench runs ``tran 1p STOP 0 50p`` with ngspice's default tolerances. The 1 ps step only sets
the first time point, and the 50 ps cap, half a bit, binds only while nothing moves. A reference
run of the same bench with the step capped at 2 ps (``--max-step 2e-12``) gave:

=====================  =========  ==============
Figure                 Bench      2 ps reference
=====================  =========  ==============
errors of 128 bits     0          0
eye height             176.95 mV  176.82 mV
eye width              0.72 UI    0.72 UI
energy                 26.294     26.294 pJ/bit
far-end baseline       0.016 mV   0.020 mV
worst tail error       -1.72%     -1.78%
accepted time points   4871       14011
CPU s a bit            5.4        10.9
=====================  =========  ==============

The far-end zero crossings of the two runs lie within 1.4 ps of each other (0.7 ps on average),
and the far-end voltage at the 128 sampling instants within 6 mV.

Lower serialiser and clock tree currents
----------------------------------------

The tail currents of the clock buffer, the 8:4 stage, the retimers and the 4:1 muxes were cut
(see the note on the energy of the serialiser and clock tree). The devices and their count did not
change, and the lane still has 17504 equations. Two lane runs at typ of 2026-12-21 with codes 680
and 335, pre 1 and post 10, the other blocks as committed on 2026-12-20, and the same 110 bits of
pre-roll and 128 compared bits gave:

=========================  ====================  ==========  ==========
Figure                     Before (run above)    First run   Second run
=========================  ====================  ==========  ==========
errors of 128 bits         0                     0           0
eye height                 176.95 mV             164.8 mV    164.9 mV
eye width                  0.72 UI               0.71 UI     0.71 UI
energy, pJ/bit             26.29                 23.54       23.54
accepted time points       4871                  5125        5090
rejected time points       316                   387         381
Newton iterations          21980                 22944       22736
transient, CPU s           1154                  1344        1234
time an iteration          52 ms                 58.6 ms     54.3 ms
CPU s a bit                5.4                   6.13        5.65
=========================  ====================  ==========  ==========

The second run also has the level shifters' cascode base 28 mV higher, which adds no device. The
CI run of 2026-12-20, with the blocks as committed, gave 164.5 mV and 0.71 UI, so the eye did not
move. The iterations grew by 3.4 to 4.4%, perhaps from the clock buffer's slower
edges (53 ps instead of 28 ps), and the time an iteration by 4 to 13% on the same equations. The
machine was shared with other runs, and with two runs that can't be told apart from the 20% spread
between runs.

Result
------

The lane costs 5.4 to 6.1 CPU s a bit at the typical corner against the plan's 2. The remaining
gap is in the lane itself: about 95 iterations a bit at 52 to 59 ms each, set by the devices the
lane holds and by how often they switch. Neither the step control, nor the bench's sources, nor
the tail currents can close it. The serialiser's TSPC muxes, which hold the largest share of the
devices, were not changed.
