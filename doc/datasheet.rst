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

Calibration path (cal bench, one run at each corner without mismatch, 2026-12-20). The swing
is read from the pad waveform with the codes that the calibration module picked; the limits
are 760 to 840 mVppd and +/-25 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing (mVppd)
     - Common-mode error (mV)
     - Modulation code
     - Bias code
     - Trials
   * - typ
     - 817.6
     - -2.6
     - 711
     - 326
     - 40
   * - slow
     - 878.2 (over the limit)
     - -6.2
     - 655
     - 30
     - 40
   * - fast
     - 790.7
     - -1.1
     - 848
     - 729
     - 40 (3 retried with other convergence settings)
   * - hot
     - 827.7
     - -0.7
     - 679
     - 249
     - 40
   * - cold
     - no figure: a trial had no operating point
     -
     -
     -
     - 14

With the kit's mismatch, ten samples at typical (CI run of 2026-12-20) trained 611 to
1151 mVppd and ended -54 to +31 mV from the common-mode target, far beyond both limits; the
swapped pair does not cancel what drives this, and its cause is not found yet.

At the slow corner the common-mode search moved the bias code from 320 to 30 after the swing
search, and the swing moved with it; the plan's logic moves the modulation code with each
bias step, which the first calibration module does not yet do.

Data through the lane: not yet carried. The lane bench runs every block as transistors, but
its output stage has not started its tails within the run, so all 128 compared bits fail at
typical (CI run of 2026-12-20; see Limitations). The energy that run reads, 21.3 pJ/bit, is
that of a lane without its output tails, and no figure of a running lane.

Output stage with pads (return_loss deck, CI run of 2026-12-20): sdd22 at most -14.48 dB at
typical and -11.53 dB at the worst corner (slow); the lane's own load on each pad 118.7 fF
at typical and 126.2 fF at the worst corner (slow).

Channel: 14.00 dB of loss at 5 GHz (channel tests, ngspice AC run of the generated ladder).

Supply current of the blocks
----------------------------

Each block's design note gives the current that its unit bench drew at the typical corner.
The lane's own supply currents come with a lane run that settles.

Limitations
-----------

* The lane does not yet carry data in its bench. ngspice finds no operating point for the
  whole lane, and after a power-up the output stage's tail loops start only about 30 ns
  after the reference current, while the modulation DAC's reference node rises by 90 mV and
  its mirror gate drifts. The rows of data, eye and energy stand on the pending list.
* The cal bench has no figure at the cold corner: one trial had no operating point under
  any of the three convergence settings it tries.
* The first calibration module does not move the modulation code with the bias code, so the
  swing at the slow corner ends 38 mV over its limit.
* With mismatch the trained swing and common mode miss their limits by far (see above).
* No logic, model, burst bench, layout or planted fault exists yet.
* In transient, TSPC dynamic nodes and fast CMOS edges take sg13_lv devices to 1.38 to
  1.54 V for up to a clock phase; only the DC limit of 1.32 V is held.
