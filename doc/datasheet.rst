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
offset of everything after the swap.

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

Characteristics
---------------

All figures below are schematic: transistor netlists with estimated wire loads, nothing
extracted. Each names the run that made it.

Data through the lane (lane bench at typ, run of 2026-12-20). The bench first calibrates the
corner's driver level with the cal bench's own search, then runs the whole transistor lane with
those codes and the reset FFE weights (pre 1, post 10) from an operating point of the whole
lane, 110 bits of pre-roll and 128 compared bits of PRBS7 through the project's channel.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - errors at the far-end slicer (+/-20 mV band, best phase)
     - 0 of 128
   * - far-end eye height and width
     - 164.5 mV, 0.71 UI
   * - energy, both supplies with clock buffers and the launch flip-flops
     - 26.14 pJ/bit (the limit is 25)
   * - far-end baseline before the first compared bit
     - -0.01 mV
   * - tails of the output stage (pre, main, post) against their operating point
     - 0.51, 10.64, 5.07 mA, within 1.0% before the first compared bit
   * - codes found by the calibration (modulation, bias)
     - 680, 335
   * - cost
     - 5.45 CPU s a bit for the lane's run, 3020 CPU s in all with the calibration (1601)

.. image:: eye_typ.png

Calibration path (cal bench, one sample without mismatch at each corner, runs of 2026-12-20;
the typical row is the lane bench's own calibration). The swing is read from the pad waveform
with the codes that the calibration module picked; the limits are 760 to 840 mVppd and
+/-25 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing (mVppd)
     - Common-mode error (mV)
     - Modulation code
     - Bias code
     - CPU s
   * - typ
     - 793.7
     - -0.68
     - 680
     - 335
     - 1601
   * - hot
     - 791.0
     - +2.57
     - 636
     - 268
     - 2243
   * - slow
     - no figure: the twelfth decision had no operating point
     -
     -
     -
     -
   * - cold
     - no figure: two runs stopped at the second decision's operating point; the first decision
       alone takes about 440 CPU s
     -
     -
     -
     -
   * - fast
     - no figure: the eighth decision had no operating point (CI run of 2026-12-20); a decision
       takes 160 to 190 CPU s
     -
     -
     -
     -

With the kit's mismatch (ten samples at typical, CI run of 2026-12-20), samples 7 and 9
trained 774.7 and 789.9 mVppd with common-mode errors of +16.0 and +8.4 mV, and the other
eight stopped after 0 to 12 decisions on an operating point that ngspice did not find.

Device voltages in DC (devices bench at typ, run of 2026-12-20, 99 CPU s): the worst Vce of a
bias-fed npn13G2 1.49 V (limit 1.6 V), of a signal npn13G2 1.70 V (limit 2.0 V), the largest
collector current per emitter 2.22 mA (limit 3 mA) and the largest voltage across an sg13_lv
device 1.20 V (limit 1.32 V), over the driver level at both ends of the calibration range with
data one and zero, in burst idle, and every block's unit bench.

Output stage with pads (return_loss deck, CI run of 2026-12-20): sdd22 at most -14.37 dB at
typical and -11.49 dB at the worst corner (slow); the lane's own load on each pad 128.8 fF at
typical and 135.2 fF at the worst corner (cold).

Channel: 14.00 dB of loss at 5 GHz (channel tests, ngspice AC run of the generated ladder).

Supply current of the blocks
----------------------------

Each block's design note gives the current that its unit bench drew at the typical corner.
The lane's 26.14 pJ/bit at 10 Gb/s is 261 mW from both supplies.

Limitations
-----------

* The energy is 26.14 pJ/bit at typical, over the limit of 25.
* The driver level's operating point needs dynamic gmin stepping at every code, and at the
  slow, fast and cold corners some decisions of the calibration find none, so those corners have
  no calibration and no lane run. A calibration sample costs about 25 CPU minutes at typical
  against the plan's 3, and the lane 5.45 CPU s a bit against 2.
* The first calibration module searches the swing and then the common mode; it does not yet
  move the modulation code with each bias step as the plan's logic will.
* The bias DAC is not monotonic in one mismatch sample (note on the current DAC).
* Each output pair's emitter node has a 1 Mohm bleed to ground, a trickle that the output
  stage is to be redesigned without.
* The lane bench launches its 32 inputs from bench latches with the kit flip-flop's measured
  delay, edges and output resistance, not yet at the routed delay.
* No logic, model, burst or start bench, layout or planted fault exists yet.
* In transient, TSPC dynamic nodes and fast CMOS edges take sg13_lv devices to 1.38 to
  1.54 V for up to a clock phase; only the DC limit of 1.32 V is held.
