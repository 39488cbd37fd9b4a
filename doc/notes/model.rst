Peak-distortion model
=====================

The model predicts the lane's far-end eye from transistor runs of the driver level at one corner
and one set of codes, and judges the timing margin on that eye. The far-end pulse of each FFE
tap is measured once and divided by the tap's units, so that the pulse of any pre and post
setting is a weighted sum of the three unit pulses and needs no new run. The code is in model/
(runs.py for the decks, pulses.py for the unit pulses, eye.py for the equations, plant.py for the
calibration plant and agreement.py for the comparison with the lane). The bench is
benches/model.py.

Runs
----

Every run holds the driver level (predrivers, output stage, pads, bias block, DACs, tap_bias,
detectors, sense_select and comparator) with the bench's steady reference current and code
sources. The predriver inputs are bench sources at vdd and vdd - 0.3 V through 100 ohm with
25 ps edges, a zero on every tap unless a bit is placed.

.. list-table::
   :header-rows: 1

   * - Run
     - Load on the pads
     - Stimulus and analysis
     - Result
   * - tap pulses
     - channel, far-end pad cells, 10 nF coupling into 50 ohm
     - one-UI bit on pre at 0.5 ns, post at 3.5 ns, main at 6.5 ns; transient to 13.5 ns with
       steps of at most 20 ps
     - rxp - rxn and padp - padn
   * - driver noise
     - as above
     - static zeros; .noise at rxp - rxn from 1 MHz to 20 GHz, 10 points a decade
     - integrated noise (V rms)
   * - channel loss
     - one line of the channel between 50 ohm
     - AC at 5 GHz
     - insertion loss (dB)
   * - plant
     - channel, far-end pad cells, 100 ohm between the far-end pads
     - four operating points, pre and post at zero
     - pad levels

The operating point of the driver level goes through dynamic gmin stepping and takes about 15 CPU
seconds at typ, 20 at hot and 45 at fast, once in the pulse run and once in the noise run.
Nodesets at the pulse run's initial transient solution cut the noise run from 51 to 8 CPU
seconds at fast but raised it from 22 to 140 at hot, where gmin stepping started from them all
the same, so the noise run finds its own operating point. A run with 5 ps steps moved the
worst-case eye height by 1% at 2.6 times the CPU time, so the pulse run allows 20 ps.

Unit pulses
-----------

Nothing of a bit reaches the far end within 2.3 ns, because the channel's T line alone holds
2.4 ns. A tap's window at the far end therefore runs from its bit to 2.3 ns after the next bit,
and the main tap's window runs to the end of the run. Main goes last because its pulse is the
largest and its tail is measured longest.

The tail of every pulse is taken as one exponential beyond its window. Its time constant is the
least-squares fit over the last 2 ns of the run (2.12 ns at typ, near the ladder's lowest
corner of 80 MHz), and each tap's amplitude is fitted over the last 2 ns of its own window. Each
whole pulse, window and fitted tail, is taken off the waveform before the next window is cut,
and every pulse runs to 200 UI. A pulse is divided by its tap's units. A tap that the codes set
to zero units is run at one unit, with main at 32 less the others, so that every tap has a pulse.

The near-end step of a tap is the area of padp - padn over the 3 ns after its bit, divided by
one UI and by the tap's units. The channel's echo returns to the pads 4.8 ns after the bit, so
the area does not include it.

Equations
---------

With n_pre and n_post units set and n_main = 32 - n_pre - n_post, the far-end pulse of one data
bit is::

    q(t) = n_pre h_pre(t + T) + n_main h_main(t) + n_post h_post(t - T)

where h is a unit pulse from its tap's bit, T is one UI, and h_pre and h_post are negative,
because the pre and post pairs are wired inverted. The pre tap carries a bit one UI before the
main tap, and the post tap one UI after. For data b_m = +1 or -1 the far end is::

    v(t) = 1/2 sum_m b_m q(t - m T)

Sampled at time t in a UI, the bit in question has the cursor q_0(t) = q(t) and its neighbours
q_k(t) = q(t + k T). Over every data pattern the lowest one and the highest zero are::

    one(t)  = +(q_0(t) - sum_{k != 0} |q_k(t)|) / 2
    zero(t) = -(q_0(t) - sum_{k != 0} |q_k(t)|) / 2

The PRBS7 eye uses the same sum over one period of the lane's PRBS7 pattern (smitx/prbs.py),
repeated, with the pattern's mean taken off as the far-end coupling does. PRBS7 holds every
pattern of six bits, so a pulse of six cursors or fewer gives the worst-case eye on PRBS7 too.

An eye's height is the lowest one less the highest zero at the best sampling time. Its width is
the span around that time where every one is above +20 mV and every zero below -20 mV, with each
edge interpolated between the 1 ps samples.

The noise at the receiver is the specification's 1 mV rms and the driver noise from the noise
run, added in quadrature::

    sigma_v = sqrt((1 mV)^2 + sigma_driver^2)
    Q = 7.034, for 1/2 erfc(Q / sqrt 2) = 1e-12
    timing margin = width of the worst-case eye at +-(20 mV + Q sigma_v) - 2 Q sigma_j / T
    voltage margin = worst-case height - 40 mV - 2 Q sigma_v

where sigma_j is the specification's 0.5 ps rms random jitter. The bathtub plots the edges of
the same opening against the bit error ratio from 1e-3 to 1e-16.

The FFE weights are chosen over all 128 settings (pre 0 to 7, post 0 to 15) for the widest
timing margin, the larger worst-case height deciding a tie.

At the typical corner the choice is pre 0, post 10 (0.408 UI), and the registers' reset values
stay at pre 1, post 10 (0.394 UI) for now. With the pre tap at zero units its pair runs without
tail current, and the one lane run made that way (typical corner, 32 compared bits, 2026-12-21)
cost 19.1 CPU s a bit against 5.65 at pre 1, and its tail check could not judge a tail that
carries nothing. The pre tap's pulse is also measured at one unit, so the choice between 0 and 1
rests on a small difference. The reset value is listed as open until the lane runs at pre 0 within
its cost.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - timing_margin_ui
     - timing margin at 1e-12 on the worst-case eye
   * - model_eye_height_mv, model_eye_width_ui
     - PRBS7 eye at the far end
   * - worst_eye_height_mv, worst_eye_width_ui
     - worst-case eye at the far end
   * - cursor_mv, pre_isi_mv, post_isi_mv
     - cursor and the sums of the cursors' sizes before and after it, at the worst-case eye's best
       sampling time
   * - voltage_margin_mv
     - voltage margin at 1e-12
   * - noise_width_ui, jitter_width_ui
     - width lost to the widened band, and to the jitter
   * - driver_noise_mv_rms, noise_mv_rms
     - driver noise at rxp - rxn, and the total with the receiver's 1 mV
   * - pulse_peak_mv
     - peak of q
   * - swing_mvppd
     - near-end swing of an isolated bit, the sum of each tap's units times its near-end step
   * - channel_loss_5ghz_db
     - channel loss at 5 GHz
   * - tail_tau_ns
     - time constant of the fitted tails
   * - ffe_pre, ffe_post
     - the setting that the eyes are computed at
   * - best_pre, best_post, best_timing_margin_ui
     - the setting with the widest timing margin, and its margin
   * - cpu_s
     - CPU seconds of the bench, ngspice and Python

The run folder also holds margins.json (the timing margin of every setting) and pulses.npz (the
unit pulses).

Results
-------

The figures below are from ``benches/model.py --corner typ`` (run of 2026-12-21) at the plan's
codes (modulation 712, sink 323) and pre 1, post 10. The run took 75.8 CPU seconds.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
   * - timing_margin_ui
     - 0.394
   * - model_eye_height_mv, model_eye_width_ui
     - 158.8, 0.689
   * - worst_eye_height_mv, worst_eye_width_ui
     - 130.0, 0.544
   * - cursor_mv, pre_isi_mv, post_isi_mv
     - 198.5, 0.6, 67.9
   * - voltage_margin_mv
     - 72.3
   * - noise_width_ui, jitter_width_ui
     - 0.079, 0.070
   * - driver_noise_mv_rms, noise_mv_rms
     - 0.763, 1.258
   * - pulse_peak_mv
     - 199.9
   * - swing_mvppd
     - 777.0
   * - channel_loss_5ghz_db
     - -14.0
   * - tail_tau_ns
     - 2.12
   * - best_pre, best_post, best_timing_margin_ui
     - 0, 10, 0.408

.. image:: ../bathtub_typ.png

Most of the worst-case ISI lies after the cursor. The post tap takes the first post-cursor down
to 5.9 mV, but the cursors after it decay with about 2 ns and still sum to 61.9 mV, nearly a
third of the cursor.

.. list-table:: Timing margin (UI) of the best settings at typ, same run
   :header-rows: 1

   * - pre
     - post 9
     - post 10
     - post 11
     - post 12
   * - 0
     - 0.387
     - 0.408
     - 0.406
     - 0.393
   * - 1
     - 0.385
     - 0.394
     - 0.389
     - 0.371
   * - 2
     - 0.373
     - 0.373
     - 0.366
     - 0.343

The same bench ran at the other corners on 2026-12-21, each at the plan's codes for the corner
and pre 1, post 10. The plan's codes are set without a calibration, so the swing moves with the
corner, and the eyes with it.

.. list-table:: Model bench at each corner
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - hot
   * - timing_margin_ui
     - 0.394
     - 0.352
     - 0.441
     - 0.411
   * - model_eye_height_mv, model_eye_width_ui
     - 158.8, 0.689
     - 142.8, 0.671
     - 175.0, 0.706
     - 167.4, 0.697
   * - worst_eye_height_mv, worst_eye_width_ui
     - 130.0, 0.544
     - 116.0, 0.515
     - 145.4, 0.572
     - 137.2, 0.552
   * - swing_mvppd
     - 777.0
     - 675.8
     - 844.7
     - 809.9
   * - driver_noise_mv_rms
     - 0.763
     - 0.827
     - 0.617
     - 0.805
   * - best_pre, best_post, best_timing_margin_ui
     - 0, 10, 0.408
     - 0, 10, 0.375
     - 0, 11, 0.452
     - 0, 10, 0.423
   * - cpu_s
     - 75.8
     - 96.6
     - 228.2
     - 83.8

At the cold corner a bench run of 2026-12-21 with the bits 4 ns apart and a 10 ns main window
gave a timing margin of 0.380 UI, a PRBS7 eye of 151.0 mV and 0.685 UI and a worst-case eye of
122.6 mV and 0.531 UI. It took 789 CPU seconds, because a time point of the pulse run costs about
0.5 CPU seconds there against 0.05 at typ. Runs with a reference without threshold buffers found
no operating point at cold (see below). With the buffered reference back, the bench at cold gave
a timing margin of 0.382 UI, a PRBS7 eye of 150.9 mV and 0.683 UI and a worst-case eye of
123.2 mV and 0.532 UI in 538 CPU seconds (run of 2026-12-21).

Over 80% of the driver noise power lies below 300 MHz, where its density at rxp - rxn is about
40 nV/sqrt(Hz). The largest contributions in ngspice's noise summary at typ come from the gate
units between the drive lines and the main and post reference bases, the references'
degeneration resistors and the tap_bias units, all of which the 100:1 tail mirrors multiply.

Calibration plant
-----------------

measure_plant(corner, folder) in model/plant.py describes the driver level for the calibration
logic. It writes plant.json in the folder and returns the same fields.

.. list-table::
   :header-rows: 1

   * - Field
     - Meaning
   * - corner, vdd
     - corner name and vdd (V)
   * - swing_mvppd
     - [a0, a1]: near-end differential swing with pre and post at zero is a0 + a1 x modulation code
       (mVppd)
   * - cm_v
     - [c0, c_mod, c_bias]: pad common mode is c0 + c_mod x modulation code + c_bias x bias code (V)
   * - cm_tau_ns
     - 10 nF x (termination + 50 ohm), the slow pole of the pad common mode through the far-end
       coupling, with the termination of the plan's rsil model at the corner
   * - comparator_offset_mv
     - 0
   * - cm_instant
     - 50 ohm / (termination + 50 ohm), the share of a common-mode step that reaches the pads at
       once

The plant runs four operating points of the driver level in one ngspice process, around the
plan's codes (m, b) for the corner. On balanced data the far-end coupling capacitors hold the
common mode, so the pads see 50 ohm per side differentially and no common-mode current. The
operating points therefore load the far-end pads with 100 ohm between them in place of the
coupling and terminations.

.. list-table::
   :header-rows: 1

   * - Point
     - Modulation
     - Bias
     - Static data
   * - 0
     - m
     - b
     - ones
   * - 1
     - m
     - b
     - zeros
   * - 2
     - m + 40
     - b
     - ones
   * - 3
     - m
     - b + 40
     - zeros

Static data either way puts plus or minus half the swing across the pads, so each point gives
padp - padn = +-(a0 + a1 x modulation) / 2 + offset and one common mode. Both are least-squares
fits over the four points. At typ (run of 2026-12-21, 59 CPU seconds) the plant was a0 = 7.5 mVppd,
a1 = 1.153 mVppd a code, c0 = 2.4955 V, c_mod = -0.541 mV a code, c_bias = -0.384 mV a code and
cm_tau_ns = 960, so the plan's codes give 828.6 mVppd and a pad common mode of 1.986 V.

The plant's swing is a DC figure, whose load includes the channel's 2.75 ohm of copper in each
side, 2.5% more swing than 50 ohm alone. The isolated-bit swing of the pulse run, from the 3 ns
after each bit, is 777.0 mVppd at typ with pre 1, post 10, 6% below the plant's 828.6 mVppd at
the same codes. The rest of the difference has not been traced.

Comparison with the lane
------------------------

eye_error_pct in model/agreement.py measures the lane's eye on its far-end waveform with the
lane's own eye measurement, takes the PRBS7 phase that it found, and computes the model's PRBS7
eye on the same bits at the same corner and codes. Its figure is the size of the difference as a
share of the lane's eye height::

    model_eye_error_pct = 100 |model height - lane height| / lane height

A lane with a closed eye fails the comparison. lane_agreement(corner, folder, codes, first,
compared) reads the lane's run from folder/lane.raw and runs the model's pulses in folder/model.

The comparison was run once against a lane run at typ of 2026-12-20 (modulation 680, sink 335,
pre 1, post 10, 128 bits after 110 of pre-roll), with the blocks of 2026-12-21, some of which had
changed since. The lane's eye was 164.5 mV and the model's 151.2 mV on the same bits, an error of
8.1%. The model's pulses took 56 CPU seconds.

Limits of the model
-------------------

The model adds the three taps linearly. A tap's pulse shape depends on its tail current, so a
tap run at one unit (pre at the reset value of 1, or a tap set to zero) is a weaker guide to the
same tap at several units. The tails beyond the windows are exponential, and the coupling's slow
pole enters only as the removal of each pattern's mean. The noise is that of the static zeros
state, and jitter is the specification's random jitter alone.

Failures met
------------

No operating point at the hot corner
  With the buffered reference, the CI run of 2026-12-21 stopped at the hot corner on the pulse
  run's operating point (every stepping method failed, with trouble at the pre predriver's gain
  pair). A run that fails its own start now goes again from nodesets of the driver level's own
  operating point with every tap at rest, and the noise run after it starts from them too. The
  bench at hot then gave 0.411 UI, the figures of the hot column above, in 413 CPU seconds, of
  which the failed first start took about 130 (run of 2026-12-21, after the change). At cold the
  level's own point takes longer than the pulse run's (over 12 CPU minutes before it was stopped),
  so the nodesets are used only where the run's own start fails. The bench at cold gave the same
  0.382 UI in 564 CPU seconds.

No operating point at the cold corner
  After the reference changed on 2026-12-21 (its threshold buffers removed and its rsil resistors
  narrowed), bench runs at cold stopped at the pulse run's operating point: dynamic gmin
  stepping, true gmin stepping, source stepping and the transient operating point all failed,
  the last with trouble at the pre predriver's gain pair. The deck written before that change
  found its operating point in 146 CPU seconds. A later run, with the output stage back at its
  committed version, stopped the same way. In the note on the driver level's operating point
  the whole level at cold did not finish in 1200 CPU s and finished in 79 s with the bandgap
  replaced by a source. The same bench with the buffered reference restored found its operating
  point, so the reference was taken back (reference note).

Tail of one tap under the next tap's pulse
  The first pulse run placed the bits in the order pre, main, post, 3 ns apart. The main tap's
  tail, still 0.5% of its peak 27 UI after it, lay under the post tap's pulse, whose own tail had
  the opposite sign. The next cut ended each window at the next bit, which left only 1.6 ns of each
  pulse after the 2.4 ns delay, too short for the tail fit. The bits now run pre, post, main, each
  window ends 2.3 ns after the next bit, and each tap's fitted tail is taken off the later windows.
  Cutting the main window of a run with the bits 4 ns apart at 7 ns instead of 10 moved the
  worst-case height by 0.3%, and a run with the bits 3 ns apart and a 7 ns main window gave a
  height 0.6% and a timing margin 0.002 UI from that run's.
