smitx datasheet
===============

smitx is a 10 Gb/s NRZ current-mode transmitter lane on IHP SG13G2. A 32-bit
half-word at 312.5 MHz is serialised in three transistor stages and driven onto a
differential pad by three npn13G2 current switches that form a 3-tap FFE. The lane
sets its own launch swing and pad common mode in closed loop: detectors at the pads
feed one comparator, and the calibration logic searches the modulation and bias
DACs with the comparator swapped and unswapped. Everything below is simulated at
transistor level with ngspice on the kit's models; no layout has been extracted
yet.

Operation
---------

The bench supplies the 2.5 GHz clock in quadrature (two CML pairs, each line from
50 ohm) and a 100 uA reference current. The clock buffer terminates and buffers the
quadrature; one CML divider makes the 1.25 GHz quadrature, and a CMOS converter and
three TSPC dividers make 625, 312.5 and 156.25 MHz. The launch flip-flops take
ser_data on the rising edge of clk_ser; two TSPC 2:1 ranks give eight 1.25 Gb/s
streams, which enter CML, pass a retiming 2:1 stage on the 1.25 GHz quadrature and
four retimers on the 2.5 GHz quarter phases, and reach three quarter-rate 4:1
multiplexers, one for each tap. Serial position p of a half-word leaves on ser_data
bit 8 (p mod 4) + 4 p[2] + 2 p[3] + p[4] (``rtl/serial_map.sv``).

The output stage's tails are 100 times the currents of ``tap_bias``, which splits
the modulation DAC's current into 32 units: pre 0 to 7, post 0 to 15, main the
rest, so the isolated-bit swing is set by the total tail whatever the weights. Each
pad carries a cascoded sink of 100 times the bias DAC's current. With tx_on low the
tails stop and keeper sinks of half the tail per pad hold the pads' DC level.

Calibration
-----------

The swing is trained on a square pattern of 32 ones and 32 zeros with the pre and
post units at zero. A peak detector reads the high level of one pad less one Vbe;
the common-mode detector reads the pads' midpoint less the same Vbe, and the
reference places the peak threshold 200 mV above it, so the search compares the
single-ended amplitude itself (800 mVppd differential). The common mode is then
searched against vdd - 0.5 V. Each search runs ten steps with the comparator
straight and ten swapped; the code is the mean of the two, which cancels the
offset of everything after the swap. The bring-up's waits are set for a far end with 10 nF of
coupling a side into 50 ohm, and a larger coupling capacitor can make the common-mode search
fail.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - d0 to d31
     - in
     - ser_data, CMOS at vddl, taken on the rising edge of clk_ser
   * - ckip, ckin, ckqp, ckqn
     - in
     - 2.5 GHz quadrature, terminated 50 ohm to vdd on each line
   * - iref
     - in
     - 100 uA reference current
   * - on
     - in
     - enables the bias (CMOS)
   * - tx_on
     - in
     - runs the output tails; low is burst idle (CMOS)
   * - mod0 to mod9, sink0 to sink9
     - in
     - modulation and bias DAC codes (CMOS)
   * - pre0 to pre2, post0 to post3
     - in
     - FFE units (CMOS); reset values pre 1, post 10
   * - sel0, sel1, swap
     - in
     - comparison select and swap (CMOS)
   * - cmpclk, cmpout
     - in, out
     - comparator clock and decision (CMOS)
   * - padp, padn
     - out
     - differential pads
   * - clk_ser, clk_word
     - out
     - 312.5 and 156.25 MHz CMOS clocks for the logic
   * - vdd, vddl, gnd
     - supply
     - 2.5 V, 1.2 V, ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd, vddl
     - Temperature
   * - typ
     - tt
     - 2.5 V, 1.2 V
     - 27 C
   * - slow
     - ss, resistors, capacitors and HBT wcs
     - 2.375 V, 1.14 V
     - 105 C
   * - fast
     - ff, bcs
     - 2.625 V, 1.26 V
     - -40 C
   * - cold
     - ss, wcs
     - 2.375 V, 1.14 V
     - -40 C
   * - hot
     - ff, bcs
     - 2.625 V, 1.26 V
     - 105 C

Each block's unit bench also runs outside CI at the cold corner and at three crossings that the
ranges allow: ff devices and bcs passives at 2.375 V and 105 C, ss devices with bcs passives at
2.375 V and 105 C, and ff devices with wcs passives at 2.625 V and -40 C. In the run of
2026-12-22 every bench ran through with no wrong bit or decision, and every DC device figure
lies within the device rows (crossed-corners note).

Characteristics
---------------

All figures below are schematic: transistor netlists with estimated wire loads, nothing
extracted. Each names the run that made it.

Data through the lane (lane bench at typ). The bench fits the model's plant to operating points
of the driver level at its corner, runs the logic's bring-up on that plant, and runs the whole
transistor lane with the codes that the logic locked and the reset FFE weights (pre 1, post 10),
from an operating point of the whole lane, with 110 bits of pre-roll and 128 compared bits of
PRBS7 through the project's channel. The figures below are from the CI run on c3d228d (2026-12-21), in
which the logic on the typical plant locked codes 687 and 322.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - errors at the far-end slicer (+/-20 mV band, best phase)
     - 0 of 128
   * - far-end eye height and width
     - 166.5 mV, 0.71 UI
   * - energy, both supplies with clock buffers and the launch flip-flops
     - 23.53 pJ/bit (the limit is 25, the plan's target 14)
   * - far-end baseline before the first compared bit
     - -0.06 mV
   * - worst tail against its operating point before the first compared bit
     - 1.09% (pre tap)
   * - model's eye on the same bits and codes
     - 152.9 mV, 8.2% below the lane's
   * - cost
     - 5.70 CPU s a bit for the lane's run, 27 CPU minutes for the bench

.. image:: eye_typ.png

Model (model bench, plan codes, pre 1, post 10; typ, slow, fast and cold from the CI run on
c3d228d (2026-12-21) and hot from a run of the same day on the model bench as committed in
042e060; the CI run on 1f919d1 gave the same timing margins at all five corners). The timing margin is the
whole opening of the 1e-12 contour of the worst-case eye at the +/-20 mV band widened by
7.03 times the noise (1 mV at the receiver and the driver's own), less 2 x 7.03 x 0.5 ps of
random jitter.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold
     - hot
   * - timing margin at 1e-12 (limit 0.2 UI)
     - 0.394 UI
     - 0.352 UI
     - 0.441 UI
     - 0.382 UI
     - 0.411 UI
   * - far-end eye on PRBS7
     - 158.8 mV, 0.689 UI
     - 142.8 mV, 0.671 UI
     - 175.0 mV, 0.706 UI
     - 150.9 mV, 0.683 UI
     - 167.4 mV, 0.697 UI
   * - worst-case eye
     - 130.0 mV, 0.544 UI
     - 116.0 mV, 0.515 UI
     - 145.4 mV, 0.572 UI
     - 123.2 mV, 0.532 UI
     - 137.2 mV, 0.552 UI
   * - driver noise at the far end
     - 0.763 mV rms
     - 0.827 mV rms
     - 0.617 mV rms
     - 0.666 mV rms
     - 0.805 mV rms

In the CI run on c3d228d the model bench found no operating point at the hot corner. Its runs
now go again from nodesets of the driver level's own operating point where their own start fails
(model note).

.. image:: bathtub_typ.png

Calibration path (cal bench, one sample without mismatch at each corner, CI run on c3d228d (2026-12-21)).
The swing is read
from the pad waveform with the codes that the calibration module picked; the limits are 760 to
840 mVppd and +/-25 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing (mVppd)
     - Common-mode error (mV)
     - Modulation code
     - Bias code
     - CPU s
     - Run
   * - typ
     - 820.2
     - -0.43
     - 703
     - 302
     - 1683
     - CI
   * - hot
     - 830.4
     - +2.63
     -
     -
     - 2438
     - CI
   * - slow, fast, cold
     - no figure: a decision's operating point failed every stepping method, also in a new
       process
     -
     -
     -
     -
     -

With the kit's mismatch the calibrated swing misses 760 to 840 mVppd. The swing search compares
the peak detector with the peak threshold, which is the common-mode detector's output plus 200
mV, and mismatch of the detector followers, the rsil dividers and the bandgap moves the
difference between the two. An error in that difference appears four times over in the
differential swing, and the swap sits after the selection switches, so it cancels none of it. In
the CI run on 1f919d1 (ten samples at typical) eight samples stopped on an operating point that
ngspice did not find, and samples 7 and 9 trained 820.1 and 792.0 mVppd.

The logic's bring-up on the plan's plant at each corner (logic bench) ends within 0.3 mV of the
common-mode target and between 799.5 and 800.3 mVppd.

Device voltages in DC (devices bench, CI run on c3d228d (2026-12-21)), over the driver level at both ends
of the calibration range with data one and zero, in burst idle, and every block's unit bench.
Modulation code 0 lies outside the calibration range. There the tails carry no current and the
pads rise toward vdd. With bias code 0 as well, a beta helper of the output stage and the
reference's peak-threshold sinks exceed the bias-fed limit at every corner but cold, and with
bias code 302 the sinks still exceed it at the fast and hot corners (runs of 2026-12-21 outside
the benches, output stage note).

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - typ
     - fast
     - hot
   * - worst Vce of a bias-fed npn13G2 (1.6 V)
     - 1.464 V
     - 1.524 V
     - 1.570 V
   * - worst Vce of a signal npn13G2 (2.0 V)
     - 1.695 V
     - 1.853 V
     - 1.671 V
   * - largest collector current per emitter (3 mA)
     - 2.216 mA
     - 2.965 mA
     - 2.202 mA
   * - largest voltage across an sg13_lv device (1.32 V)
     - 1.20 V
     - 1.26 V
     - 1.26 V

At the slow and cold corners the bench did not finish within its 10 minutes.

Output stage with pads (return_loss deck, CI run on c3d228d (2026-12-21)): sdd22 at most -14.37 dB at
typical and -11.49 dB at the worst corner (slow); the lane's own load on each pad 128.8 fF at
typical and 135.2 fF at the worst corner (cold).

Channel: 14.00 dB of loss at 5 GHz (channel tests, ngspice AC run of the generated ladder).

Start-up (start bench, runs of 2026-12-21). After a power-up from zero supplies and the
reference current's edge, the bias block and the DAC gate lines settle within 1% in 7.4 to 12.9
ns at every corner. The tails and sinks of the output stage take 20.7 to 54 ns and both
thresholds more than 80 ns, against the 20 ns of the plan's Start-up section.

Supply current of the blocks
----------------------------

Currents at the typical corner. The driver level's blocks are from the start bench's operating
point; the serialiser's and clock blocks' from their unit benches, times the copies in the lane
(energy note).

.. list-table::
   :header-rows: 1

   * - Group
     - Plan (mA)
     - Measured (mA)
   * - output stage (tails and sinks)
     - 21.7
     - 24.10
   * - predrivers
     - 6
     - 7.89
   * - bias, DACs, tap_bias, bandgap, reference, detectors
     - 2
     - 1.49
   * - 4:1 muxes and selection
     - 6
     - 11.47
   * - retimers, 8:4 stage, level shifters
     - 10
     - 22.19
   * - clock buffer, divider, converter
     - 8
     - 10.37

The clock lines' terminations add 16.0 mA (4.0 pJ/bit), set by the bench's clock-source levels.

Limitations
-----------

* The driver level's operating point needs dynamic gmin stepping at every code, and at the
  cold corner the cal bench and the lane find none. A
  calibration sample costs about 25 CPU minutes at typical against the plan's 3, and the lane
  5.65 CPU s a bit against 2.
* Bias nodes of the output stage and the peak threshold settle in more than the plan's 20 ns.
* The bias DAC is not monotonic in one mismatch sample (note on the current DAC).
* Each output pair's emitter node has a 1 Mohm bleed to ground, a trickle that the output
  stage is to be redesigned without.
* The model's best FFE setting at typical is pre 0, post 10; the reset values stay at pre 1,
  post 10 (model note).
* The lane bench launches its 32 inputs from bench latches with the kit flip-flop's measured
  delay, edges and output resistance, not yet at the routed delay.
* No flow run, burst bench, layout or circuit fault exists yet.
* In transient, TSPC dynamic nodes and fast CMOS edges take sg13_lv devices to 1.38 to
  1.54 V for up to a clock phase; only the DC limit of 1.32 V is held.
