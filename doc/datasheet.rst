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

RESULTS

Supply current of the blocks
----------------------------

From each block's unit bench at the typical corner.

BLOCK_CURRENTS

Limitations
-----------

LIMITATIONS
