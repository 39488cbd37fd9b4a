Cal bench: one ngspice process a sample
=======================================

The cal bench runs the calibration of one corner and mismatch sample in a single ngspice
process. The deck holds the driver level (predrivers, output stage, pads, DACs, tap_bias, bias,
bandgap, reference, detectors, sense_select and comparator), the channel with its far end and
the bench sources. It is parsed once, so the seed in the corner header draws one mismatch for
every decision of the sample. ngspice runs in pipe mode (``ngspice -p``) and takes its commands
on stdin. Each batch of commands ends with an echo of a marker, and its output is read up to
that marker. An error line, an exit of the process, or a batch still running after 40 minutes
ends the sample with an error. The shared library is not used, so the crashes of the earlier
shared-library session were not looked into.

Before the searches, a secant search on an offset source at the plus side of the main data
source, one operating point a step at codes 512 and 320, finds the level where the two
collectors of the main output pair carry the same current within 0.5% of their sum (at most six
operating points, the first at zero offset and the second 5 mV toward balance). Every run of
the sample holds the data at that level while its operating point is found, so both pads carry
half of each tail and the far end's 10 nF coupling starts charged as the square pattern keeps
it. For each decision that the calibration module asks for, the bench alters the code sources,
alters the data and clock waveforms when the kind of run changes, and runs a transient from a
new operating point with the kit's default options.

.. list-table::
   :header-rows: 1

   * - Run
     - Data
     - Comparator clock
     - Length
   * - swing decision
     - 8 periods of 32 ones and 32 zeros, ones first, after 0.1 ns at the crossing level
     - rising 100 ps before the end of the 6th, 7th and 8th ones run, high for 3.2 ns
     - 49.5 ns
   * - common-mode decision
     - held at the crossing level
     - rising at 0.1 and 3.3 ns, high for 1.6 ns
     - 4.82 ns
   * - measurement at the final codes
     - 5 periods of the square pattern
     - idle
     - 32.1 ns

A decision is the comparator output 1.5 ns after its last clock edge. An output between 20% and
80% of vddl at a reading fails the sample. The first edge of a run only sets the comparator's
output latch, which the operating point leaves half way between its states. A swing decision
whose 7th and 8th periods disagree counts as unsettled. After the searches the first decision
is run again and must give the same decision, with every detector and threshold voltage within
50 uV. The swing and the pad common mode are read over the pattern period that starts half a
bit before the first rising crossing of the pads after 2.5 periods.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - swing_mvppd
     - differential swing at the pads at the final codes
   * - cm_error_mv
     - pad common mode at the final codes less vdd - 0.5 V
   * - modulation_code, sink_code
     - codes picked by the calibration module
   * - calibration_failed
     - the module's failure flag
   * - trials
     - decisions that the module asked for
   * - searches_at_dac_end
     - searches, of four, that ended at code 0 or 1023
   * - unsettled_decisions
     - swing decisions whose last two periods disagree
   * - repeat_delta_uv
     - largest move of a detector or threshold voltage in the repeated decision
   * - data_offset_mv
     - data offset that balances the main pair
   * - crossing_split_ua
     - largest collector current difference of the main pair in any operating point of the sample
   * - cpu_s
     - CPU seconds of the ngspice process for the whole sample
   * - cpu_parse_s, cpu_balance_s, cpu_swing_s, cpu_common_s, cpu_measure_s
     - the same, by part
   * - operating_point_s, transient_s
     - ngspice's own count of its analysis time, in operating points (with the balance) and in transients

Detector settling
-----------------

One swing decision at typ with codes 711 and 326 was run for 20 periods (nominal models, steps
of at most 200 ps, data at the source's mid level). The comparator input is the divided
detector less the divided threshold.

.. list-table::
   :header-rows: 1

   * - Period
     - peakp (V)
     - thrpk (V)
     - vcm (V)
     - comparator input (mV)
   * - 1
     - 1.45207
     - 1.47260
     - 1.27261
     - -14.17
   * - 2
     - 1.46840
     - 1.47245
     - 1.27238
     - -3.68
   * - 3
     - 1.47421
     - 1.47267
     - 1.27200
     - -0.32
   * - 4
     - 1.47668
     - 1.47284
     - 1.27162
     - 1.05
   * - 6
     - 1.47835
     - 1.47275
     - 1.27106
     - 2.07
   * - 8
     - 1.47863
     - 1.47226
     - 1.27072
     - 2.49
   * - 12
     - 1.47862
     - 1.47131
     - 1.27040
     - 2.98
   * - 20
     - 1.47843
     - 1.47066
     - 1.27018
     - 3.22

The peak detector closes about 0.4 of its remaining error each period and is within 0.3 mV of
its final reading by period 6. The pad swing settles faster (813.9, 820.5, 821.6 and 821.9 mVppd
in the first four periods of an 8-period run), with the npn13G2 self-heating constant of about
5 ns. The threshold is slower. When the data starts, vcm falls by 2.7 mV over 130 ns, of which
1.4 mV is the pad common mode and the rest the common-mode detector, and thrpk follows vcm
through the reference with a further lag. Eight periods leave about 0.8 mV at the comparator
input, 2 mV at the pad peak or about 8 mVppd of trained swing. Six periods would leave about
3 mV at the pad peak.

Cost at typ
-----------

Each row is one sample at typ without mismatch, run as
``build/venv/bin/python benches/cal.py --corner typ --out FOLDER``. The first ran on the driver
blocks as committed before the rework of the bias chain, with a 61-point DC sweep for the
balance and one clock edge a common-mode decision. The second ran on the reworked output stage,
predriver, tap_bias, current DACs and bias block with the bench as it stands.

.. list-table::
   :header-rows: 1

   * - Blocks
     - swing_mvppd
     - cm_error_mv
     - Codes
     - cpu_s
     - Balance
     - Swing decisions (21)
     - Common-mode decisions (20)
     - Measurement
     - Operating points
     - Transients
   * - before the rework
     - 799.99
     - -2.58
     - 692, 352
     - 1025
     - 11
     - 717
     - 268
     - 27
     - 477
     - 569
   * - after the rework
     - 793.75
     - -0.68
     - 680, 335
     - 1507
     - 11
     - 1038
     - 419
     - 35
     - 707
     - 800

Both trained with 40 decisions, none at a DAC end and no failure flag, and the repeated
decision moved no voltage (0 uV). The two unsettled decisions of the second run sat within
0.02 mV of the trip point. Every operating point of the driver level, before and after the rework,
needs dynamic gmin stepping. Before the rework that took about 850 Newton iterations and 9 to
11 s, and a direct Newton iteration did not converge within 2000 iterations in a separate run.
A Newton iteration cost about 11 ms, three quarters of it in device evaluation, and a pattern
period about 90 time points (17 at each data edge and 10 at each comparator edge), or 2.9 CPU
s. Of the 595 PSP transistors then, 424 were in the two DACs and tap_bias, and after the rework
653 of 801 are, all of them still through every decision.

After the rework a swing decision took 49.4 CPU s on average (16.7 s operating point, 32.8 s
transient) and a common-mode decision 21.0 s (16.5 s and 4.6 s). The operating points are 47%
of the sample and the swing transients 46%. The aim of 3 CPU minutes a sample is not met. An
operating point that converges without gmin stepping would save most of the first part, and a
threshold that stays put when the data starts would let a swing decision stop after 6 periods.

On the blocks of 2026-12-21 with pair keepers in place of the output stage's emitter bleeds, the
same command at typ gave 20 swing decisions at 48.8 CPU s on average (15.0 s operating point, 33.6 s transient)
before it stopped at its 23rd decision (see Failures met). With the bleeds back, a sample at
slow ran through for the first time: 769.5 mVppd and -3.93 mV, codes 635 and 150, 40 decisions,
none at a DAC end, six unsettled, no restart, the repeated decision moved no voltage, 1880.5 CPU s
(996 s operating points, 891 s transients; swing decisions about 60 s, common-mode ones 30 s). One swing decision at typ (codes 680 and 335) took 34.7 s of transient with
644 time points, 3.5 Newton iterations a point and about 9.5 ms of device evaluation an
iteration. With the step limit raised from 200 ps to 1 ns the transient took 28.1 s, but peakp
moved by 0.12 mV and the comparator input by 0.07 mV, half a modulation step, so the limit stays
at 200 ps. The operating point takes 700 to 1100 Newton iterations of gmin stepping, against
about 20 for a direct solution, and is where the remaining cut lies (see the driver level note).

Runs with mismatch
------------------

Mismatch samples at typ were run with the kit's mismatch sections and the seed in the header,
as signoff writes it (``SIGNOFF_HEADER`` set to such a header). The first three rows ran on the
blocks before the rework, with the balance found by a DC sweep (5 or 10 mV steps) and one clock
edge a common-mode decision.

.. list-table::
   :header-rows: 1

   * - Sample
     - swing_mvppd
     - cm_error_mv
     - Codes
     - data_offset_mv
     - crossing_split_ua
     - unsettled_decisions
     - cpu_s
   * - seed 1
     - 822.57
     - -25.10
     - 814, 356
     - 2.02
     - 146
     - 1
     - 1111
   * - seed 3
     - 867.40
     - 23.69
     - 761, 194
     - 13.58
     - 74
     - 2
     - 1021
   * - seed 3, run again
     - 866.27
     - 26.82
     - 760, 187
     - 13.62
     - 100
     - 1
     - 1192

After the rework, seed 3 at typ balanced the main pair with a 13.42 mV offset in four operating
points and then stopped at its fourth decision (modulation 704, sink 320), whose operating point
failed after dynamic gmin, true gmin and source stepping, the transient fallback naming the gain
pair of the pre tap's predriver.

In seed 3 before the rework the pads sit 33 mV apart in the operating point and on the pattern
alike, and the swing search, which reads peakp only, trains about four times half that
difference above 800 mVppd. The common-mode threshold thrcm read 1.2946 V in seed 3 and
1.2568 V in seed 1, against 1.2728 V without mismatch, in line with the common-mode error of
each sample.

Failures met
------------

Crossing level under mismatch. In the first version the data source stood at its own mid level
while the operating point was found. With the mismatch of seed 3 at typ, the offset of the
predriver and output pair left the pads 350 mV apart at that point (1.936 and 2.286 V at codes
512 and 320). The far end's coupling charged to those levels, the pads stayed 180 mV apart
through the whole swing decision, and the swing search, which reads peakp only, ran to the top
of the DAC. The bench now balances the main pair first. The trials of the earlier batch bench
also started from the source's mid level, and how much of its spread of 611 to 1151 mVppd over
ten samples came from this was not checked. The balance first used a DC sweep of the offset,
which took 11 to 27 s at typ but ran for more than 30 minutes at the cold corner. It is now a
secant search of at most six operating points.

First decision after the operating point. The two runs of seed 3 in the table differ by one
modulation code, and their unswapped common-mode searches ended 14 codes apart (205 and 191).
The comparator input at which their decisions turned was -1.0 mV in one and +1.9 mV in the
other, while the other three searches agreed within 0.1 mV. The common-mode decision was the
first clock edge after the operating point. In a run on that sample (modulation 760 and 761,
sink 191, 192 and 205), the operating point left the comparator output at 0.57 V, half way
between its states, in five of the six cases, the first edge gave decisions that did not follow
the input within 2 mV (1 at -0.79 mV, 0 at +1.87 mV), while a second edge 1.9 ns later gave 0
at every input from -1.12 to +1.87 mV. After a first decision of 1 the comparator input read
0.3 mV lower at the second edge than after a 0, so the held decision loads the sense path.
Every run now spends its first clock edge on setting the latch.

Common mode with the data held. A common-mode decision holds the data at the crossing level,
where vcm reads 2.7 mV above its level on a running pattern. The pad common mode moves by
1.4 mV between the two states through the output stage's self-heating, and the common-mode
detector adds the rest. The final cm_error is read on the running pattern and includes this.

Operating points at cold, fast and hot. With the kit's default options none of the cold, fast
and hot runs finished, and the slow corner was not run. Before the rework, the operating point
at cold failed at the second decision (modulation 768, sink 320) after dynamic gmin, true gmin
and source stepping, at fast at the third (modulation 896) the same way, and at hot the first
swing decision stopped with a time step too small at 3.32 ns, the first falling data edge, in
the gain pair of the pre tap's predriver. After the rework two cold runs took 425 and 392 CPU s
for their first decision (152 s operating point and 241 s transient in the second) and both
failed the operating point of the second decision (modulation 768, sink 320) the same way, the
transient fallback naming the gain pair of the pre tap's predriver.

Later runs on the same blocks (2026-12-20, default options, one sample each): at hot the
calibration finished at 790.995 mVppd and +2.57 mV with codes 636 and 268 in 2243 CPU s, a swing
decision taking about 75 s; at slow the ten decisions of the first swing search and the first
of the swapped one ran (about 65 s each), and the next, at codes 768 and 320, had no operating
point after dynamic gmin, true gmin and source stepping, the transient fallback naming the gain
pair of the pre tap's predriver; at fast a decision took 160 to 190 CPU
s, and in the CI run of the same day the eighth decision had no operating point, in the cal bench
and in the lane bench's calibration alike; and at cold the first decision took 438 CPU s (180 s of
it the operating point) before the run was stopped.

KLU solver. With ``.options klu`` an operating point of the driver level at typical took 10.8 s
and 975 Newton iterations against 15.9 s and 1138 with the default sparse solver (one run of
each on the cal deck at the typical codes, 2026-12-20). In cal runs with KLU on 2026-12-20, the
balance's first operating point stopped at the slow, hot and cold corners with dynamic gmin
stepping failed and singular matrices (at the output stage's degeneration and helper nodes, the
modulation DAC and the reference), and at the fast corner the fourth decision stopped the same
way. The default solver is kept.

Operating point of a late decision. A sample at typ on the blocks of 2026-12-21 (pair keepers
in the output stage) stopped at its 23rd decision, the second common-mode one, at modulation 683
and sink 256: dynamic gmin, true gmin and source stepping failed and the transient start stopped
with a time step too small, every node NaN. The same operating point, run alone in batch mode
from a deck with the code levels written into it, was found by dynamic gmin stepping in 13 to
25 CPU s when the levels were written as 1.2 and 0.0, and failed every method (75 CPU s) when
they were written as 1.2000 and 0.0000, in a new process as much as late in a long one. A run of
ngspice under valgrind on a current DAC alone, which shows the same NaN in its first Newton
iteration, reported no memory error, so the point is lost on an ill-conditioned Newton path and
not on uninitialised memory (see the driver level note). With the output stage's emitter bleeds
back in place, the deck that failed (levels written as 1.2000) found the point in 24 CPU s. A
decision whose operating point fails now goes on in a new process with its codes, waveforms and
offset written into the deck, and the sample ends where that fails too.

ngspice aborted within a sample. In the CI run of 2026-12-20 the lane bench's calibration at
typ stopped at its 29th decision: the ngspice process aborted with "free(): invalid size" at the
start of a common-mode transient, after 28 decisions equal to those of the cal bench's own
sample at typ in the same run, which went through all 41. The cause inside ngspice was not
found; the shared-library session had failed the same way before. A sample whose process ends
in a batch now goes on in a new process, parsed from the same deck and seed: the codes, the
waveforms of the kind of run and the balance offset are set again and the batch runs again.
Aborted processes and failed operating points together restart a sample at most six times.
The bench prints ngspice_restarts, and its CPU count keeps the ended process's last reading.

Swing under mismatch. The swing search compares the peak detector's output with thrpk, which
the reference places 200 mV above the common-mode detector's output. The detector followers,
the rsil dividers and the bandgap current all carry mismatch, and each moves the peak
detector's output against thrpk. That difference stands for a quarter of the differential
swing, so an error in it appears four times over in the trained swing, and the row's 40 mVppd
either side allows 10 mV of it. The swap sits after the sense_select switches, so the mean of the
straight and swapped searches cancels the comparator's offset and none of this. A run of
mismatch samples of the driver level outside the benches, with the search made on each
sample's own detector errors, found swings outside 760 to 840 mVppd at the codes found. No fix
has been designed, and the row stays pending with this cause.
