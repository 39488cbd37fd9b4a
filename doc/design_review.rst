Design review
=============

The plan was reviewed before any circuit was designed, and reviewed again later
from the specification and the plan alone. Each finding below was worked through
as a concrete case. The table keeps the failing case, its severity, the fix or
the reason for none, and the test or run that now covers it. A finding whose part
is not built yet says so, and its case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 32 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A peak follower on PRBS7 with the FFE conducts for about a tenth of the
       time and reads 50 to 70 mV low, so the loop trains 1000 to 1080 mVppd.
     - blocking
     - The swing is trained on a square pattern of 32 ones and 32 zeros with the
       pre and post units at zero, and the FFE split is restored afterwards.
     - The cal bench, which drives that pattern through the predrivers, pads and
       channel and reads the swing from the pad waveform. The second case on
       PRBS7 with the real weights is not built yet.
   * - 2
     - A common-mode sink sees 1.8 to 2.1 V Vce in DC and 2.35 V in burst idle,
       above the card's 1.6 V.
     - blocking
     - Each sink is cascoded, and keeper sinks of half the tail per pad hold the
       pads in burst idle.
     - The devices bench (``bias_fed_vce``) at the typical corner, tails running
       and in burst idle. The other corners are not run yet.
   * - 3
     - At 71.6 ohm the tail alone drops 486 mV of the 500 mV, so a swing trained
       3% high needs a negative sink at the slow corner.
     - blocking
     - Terminations are drawn for 50 ohm at 55 C (46 ohm at 27 C), 31.4 to 65.2
       ohm over the corners.
     - The termination is in the output stage's unit bench. The logic bench's case at the slow corner with a swing trained 5% high.
   * - 4
     - A run that starts from an operating point with static data charges the
       far-end capacitors to the de-emphasised level, and half the compared bits
       fall inside the slicer band.
     - blocking
     - The far-end capacitors start balanced: while the lane's operating point
       is found, bench switches hold the receiver nodes so that both capacitors
       carry the far end's common mode. 110 bits run before the first compared
       bit, and the lane reports the baseline there.
     - The lane bench, which fails when the baseline is beyond 2 mV.
   * - 5
     - A step of pad current settles through the far-end coupling with a time
       constant of about 1 us, so a search that waits 102 ns a step ends 23 to
       31 mV low.
     - serious
     - The bias search waits 1000 word clocks a step, and the plant of the logic
       bench carries the slow pole.
     - The cal bench finds each code's settled common mode from a fresh operating point,
       and the logic bench's plant carries the pole.
   * - 6
     - Tracking by single decisions walks to the comparator's raw trip point,
       up to 15 mV at the pad.
     - serious
     - The swap sits ahead of the dividers, every tracking update is a swapped
       pair, and only the common mode is tracked.
     - The swapped pair is in the calibration module and its tests, and the logic bench
       tracks with a 15 mV comparator offset and a drifting termination.
   * - 7
     - The kit's ESD diodes model 47 fF and its bond pad is empty, so a pad of
       diodes alone is 150 fF light and return loss shows 2.6 dB of false margin.
     - serious
     - The pad cell adds a kit MIM plate and is held to 200 fF within 5%; the
       lane's own load is held to 140 fF.
     - The pad cell's AC test, and ``pad_load`` in the return_loss deck.
   * - 8
     - An RTL that puts half-word bit n on ser_data n passes every bench while the
       serialiser sends a permutation.
     - serious
     - One serial map, which the RTL and the lane bench both read. The lane
       compares the far-end bits with PRBS7 itself.
     - The lane bench's PRBS7 check on transistors at typical and the serial
       map's tests. The RTL's serialiser is wired from the same map.
   * - 9
     - The swing error table added to 10.3 mV against 10 mV, and the rsil
       dividers' mismatch after the swap added 5 to 7 mV more.
     - serious
     - The swap moves ahead of the dividers and the bandgap is budgeted at 1.5%.
     - The swapped pair in the cal bench. The mismatch rows with 10 samples are
       run but not yet met.
   * - 10
     - No corner had 2.625 V and 105 C, where a follower's pull-down sees about
       1.7 V.
     - serious
     - A hot corner, and followers' pull-downs above 1.4 V are resistors,
       cascodes or sg13_hv devices.
     - The hot corner is in the limits. The devices bench's rows are held at
       the typical corner so far; at the slow corner it found no operating point
       for one driver state (run of 2026-12-20).
   * - 11
     - With static data the output pair's off side sees 1.73 to 1.8 V at -40 C,
       over the 1.6 V of a bias-fed device.
     - serious
     - Signal devices driven from a follower or a CML output are held to 2.0 V,
       bias-fed devices to 1.6 V, by instance name.
     - The devices bench (``signal_vce`` and ``bias_fed_vce``).
   * - 12
     - A retimer launching stream i on phase i - 1 moves its output inside its
       own pre-cursor slot.
     - minor
     - Retimer i launches on the edge that opens slot i + 2, which no tap reads.
     - The retimer's own setup and hold per slot at the slow and fast corners
       are in its unit bench. The lane's PRBS7 check and eye at typical.
   * - 13
     - The timing margin had two readings, 0.32 and 0.4 UI.
     - minor
     - The margin is the whole opening of the 1e-12 contour.
     - The model bench (``timing_margin_ui``).
   * - 14
     - The claim that reset redraws the kit's mismatch at each alterparam.
     - not a fault
     - None. The cal bench parses its deck once a sample, so the header's fixed
       seed draws one mismatch for every decision of the sample.
     - The cal bench repeats its first trial after the others and requires the
       same decision and detector voltages.
   * - 15
     - ser_data leaves flip-flops behind the routed clk_ser tree and changes
       about 0.7 ns (fast) to 1.7 ns (slow) after the source edge. A TSPC input
       sampled on the falling edge would take the new bit at one corner and
       the old one at the other.
     - serious
     - Both inputs of the first TSPC rank are sampled on the rising edge, so
       data changing 0.7 to 1.7 ns after it is held for the whole 3.2 ns cycle.
       The flow's output budget on ser_data from the clk_ser source pin, taken
       from the TSPC rank's setup and hold, comes with the flow.
     - The TSPC rank's unit bench. The flow and the routed delays in the lane
       bench are not built yet.
   * - 16
     - A peak threshold fixed at vdd - 0.3 V falls as the tail rises, because the
       settled high level is vdd - 46 ohm x sink - 11 ohm x tail on the AC-coupled
       far end, so the swing search stops near 500 mVppd.
     - blocking
     - The peak threshold is the common-mode detector's output plus 200 mV, made
       from a bandgap current in rsil, so the search compares the swing itself.
       The reference takes the common-mode detector's output as an input.
     - The cal bench.
   * - 17
     - The burst wake row counts from tx_on, but burst_en waits up to one word
       clock (6.4 ns) and a register before tx_on moves, so a stage settling in
       28 ns passes the row while the lane misses 30 ns.
     - serious
     - wake_ns is taken from tx_on to the settled swing, plus one word clock and
       the slow corner's register-to-tx_on delay, against the same 30 ns.
     - The burst bench, not built yet.

The first lane and the revised plan were reviewed again. The findings of that review follow,
in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 32 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The driver's bias chain had five mirror stages, hold capacitors and trickle
       currents, and a DAC's reference diode drove a few hundred picofarads of gate
       from 30 uA, so the tails started about 30 ns after the reference and the lane
       had no operating point.
     - blocking
     - Plain degenerated mirrors with beta helpers, no loop, DAC gate lines driven from
       a low impedance.
     - The start bench's bias_settle_ns at every corner: the bias block and DAC lines
       settle within 13 ns, the output stage's tails and sinks and the peak threshold
       do not yet settle within 20 ns (pending). The lane's operating point at typical.
   * - R2
     - The lane's start in simulation was not defined, and .ic on the slow nodes of a
       ramped supply holds them at zero.
     - blocking
     - A whole-lane operating point with static clocks and nodesets from each level.
     - The lane bench, which fails where a tail differs from the operating point by
       more than 2%.
   * - R3
     - The driver level drew 38.4 mA against 29.7 mA in the plan, and the running lane
       sat near 25 pJ/bit.
     - serious
     - A measured current table per block at typical, and the largest overruns cut.
     - The start bench's block currents and the energy note; the lane at typical at
       23.54 pJ/bit against the plan's target of 14.
   * - R4
     - Ten mismatch samples trained 611 to 1151 mVppd with no known cause.
     - serious
     - Mismatch applied to one block at a time to find the cause.
     - The cal bench prints the searches that ended at a DAC end. The one-block-at-a-
       time target is not built yet (pending).
   * - R5
     - CI took 94 minutes on 8 cores, about 750 CPU minutes.
     - serious
     - The plan's Simulation cost table, about 150 CPU minutes.
     - Each bench's printed CPU seconds and the README's CI time. Not met yet
       (pending).
   * - R6
     - The lane cost 10 CPU s a bit, and its tails started after every compared bit.
     - serious
     - Measure where the time goes and cut it.
     - cpu_s_per_bit of the lane bench (5.65 at typical) and the lane cost note. Not
       met yet (pending).
   * - R7
     - The devices bench simulated the whole lane and passed its limit at every corner,
       so no device voltage was judged.
     - serious
     - Operating points of the driver level in each state and of each block's unit
       bench.
     - The four device rows at every corner; met at typical, slow and hot, and pending
       at fast and cold.
   * - R8
     - A committed codes file carried the cal bench's codes into other benches.
     - serious
     - Each bench finds its codes at its own corner.
     - The lane bench, which runs the logic on the model's plant at its corner.
   * - R9
     - The energy row passed on a lane whose tails never started.
     - serious
     - The lane fails where its tails are not at their operating point.
     - The lane bench's tail check.
   * - R10
     - The slow corner trained 878 mVppd because the modulation code did not follow the
       bias steps, and a cold trial had no operating point.
     - serious
     - The logic's 4/3 following, and R1.
     - The logic bench's case with the swing 5% high at the slow corner, and the cal
       bench at the slow corner (769.5 mVppd). The cold corner has no operating point
       yet (pending).
   * - R11
     - TSPC dynamic nodes reach 1.38 to 1.54 V on sg13_lv devices in transient.
     - minor
     - Left to the designers.
     - Pending until a bench judges it.
   * - R12
     - At modulation code 0 the pads rise, and the reference's peak sinks and, at bias code 0,
       the output stage's beta helpers pass 1.6 V Vce.
     - minor
     - None, code 0 is outside calibration.
     - Driver-level runs outside the benches.
   * - S1
     - The common-mode search cannot be simulated in real time (128 us a sample).
     - blocking
     - Each decision from its own operating point in one process a sample; the logic
       bench's plant carries the slow pole.
     - The cal bench and its CPU seconds, and the logic bench.
   * - S2
     - Two ten-bit tail windows 12.8 ns apart pass a tail settling with a 1 us
       constant.
     - serious
     - The pre-roll's last ten bits against the tail in a DC operating point, within
       2%.
     - The lane bench.
   * - S3
     - A beta-helper reference sits at two Vbe, and its helper at 1.73 V at the hot
       corner.
     - serious
     - The reference cascoded inside the helper loop, the helper's collector below vdd.
     - The device rows at typical, slow and hot; fast and cold pending.
   * - S4
     - The lane's CPU line was a quarter of the measured cost.
     - serious
     - Each line confirmed by a measured run before its limit is set.
     - cpu_s_per_bit and the bench limits in the sign-off configuration.
   * - S5
     - With the wcs card at -40 C the output tail keeps 0.36 V.
     - serious
     - Headroom worked on each corner's card, followers at a low current density, tails
       at most 1 mA per emitter.
     - The device rows and the eye at the cold corner, which has no operating point yet
       (pending).
