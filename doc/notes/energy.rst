Energy of the serialiser and clock tree
=======================================

The CML stages of the serialiser and the clock tree take their tails from the driver level's bias
line in units of one 4 um by 0.5 um sink, so their current does not depend on the data. Each
block's current below is the supply average that its unit bench prints at the typical corner, with
the bench's own loads, times the number of copies in the lane. The TSPC cells draw only switching
current, which their benches measure at their own clock rates.

Currents at the typical corner
------------------------------

All figures are in mA at 2.5 V unless marked 1.2 V. "Before" is the cell as of the lane run of
2026-12-20 (26.14 pJ/bit), "after" is the cell as it is now. Both columns come from unit bench runs
of 2026-12-21.

====================  ======  ============  ============  ============  ===========
Block                 Copies  Before, each  After, each   Before, lane  After, lane
====================  ======  ============  ============  ============  ===========
clock_buffer          1       12.53         6.45          12.53         6.45
cml_divider           1       3.20          3.20          3.20          3.20
cml_to_cmos           1       0.72          0.72          0.72          0.72
cmos_to_cml           8       0.33          0.33          2.63          2.63
cml_mux2              4       2.64          2.27          10.54         9.08
cml_dff               4       2.93          2.62          11.74         10.48
cml_mux4              3       4.35          3.82          13.04         11.47
total at 2.5 V                                            54.40         44.03
tspc_mux2, 1.2 V      24      0.041         0.041         0.65          0.65
tspc_divider, 1.2 V   3       0.12 to 0.49  0.12 to 0.49  0.92          0.92
====================  ======  ============  ============  ============  ===========

The clock buffer's figure is its core alone. The four 50 ohm line terminations to vdd carry another
16.0 mA from vdd with the bench's clock sources, which swing from vdd - 0.8 V to vdd open circuit.
That current is set by the source's levels, not by the buffer, and it is part of the lane's
measured energy (40 mW, 4.0 pJ/bit). The tspc_mux2 figure is the cell at 625 MHz in its bench. The
lane figure is an estimate that counts the sixteen rank 1 cells, at 312.5 MHz, at half of it.

Against the plan
----------------

====================================================  =====  ======  =====
Group in the plan's energy table                      Plan   Before  After
====================================================  =====  ======  =====
4:1 muxes and selection                               6      13.04   11.47
retimers, 8:4 stage, level shifters                   10     24.91   22.19
clock buffer, divider, converter                      8      16.45   10.37
1.2 V: ranks, dividers, converter (the plan's row     5      1.85    1.85
holds the launch flops and comparator too)
====================================================  =====  ======  =====

The largest overruns were the retimers, 8:4 stage and level shifters (14.9 mA over), the clock
group (8.5 mA over, with the line terminations besides) and the 4:1 muxes (7.0 mA over). After the
cuts below the three groups are still 12.2, 2.4 and 5.5 mA over the plan.

What was cut
------------

==============  ==============================================  =======  =====================
Block           Change                                          Saved,   Cost at the typical
                                                                lane     corner
==============  ==============================================  =======  =====================
clock_buffer    pairs at 3.1 mA with 96 ohm loads and Nx=2,     6.08 mA  output edges 53 ps
                instead of 6.2 mA, 48 ohm and Nx=4                       instead of 28 ps
cml_dff         output buffer at 1.0 mA into 300 ohm instead    1.26 mA  clock-to-q 34 ps
                of 1.3 mA into 226 ohm                                   instead of 29 ps
cml_mux2        clock followers at 0.2 mA (7.9 kohm) instead    1.46 mA  clock-to-q 25 ps
                of 0.4 mA (3.9 kohm)                                     instead of 21 ps
cml_mux4        tail at 1.5 mA into 200 ohm instead of 2.1 mA   1.57 mA  glitch 6.3% instead
                into 150 ohm, crossing plates 33 fF                      of 6.0%
==============  ==============================================  =======  =====================

Each changed block's unit bench was run at all five corners after the change. Every bit was right
at every corner, and the checks held as below.

==============  ==================================================================================
Block           Worst over typ, slow, fast, cold and hot after the change
==============  ==================================================================================
clock_buffer    swing 297 to 317 mV, edges 49 to 57 ps, duty 49.8 to 49.9%, pair Vce 0.54 V (hot),
                sink drain 0.48 V (cold)
cml_dff         clock-to-q 28 to 42 ps, setup 14 ps and hold 4 ps (slow), Vce 0.43 V (slow)
cml_mux2        glitch 11.4% (cold), setup -21 ps and hold 29 ps (slow), Vce 0.44 V (slow and hot),
                eye 260 mV (hot)
cml_mux4        glitch 8.8% (slow), eye 508 mV (hot), combiner Vce 0.42 V (slow and hot), tail sink
                0.34 V (cold)
==============  ==================================================================================

With 55 ps clock edges instead of its bench's 30 ps, the mux4 unit bench at the typical corner gave
the same eye and glitch (580 mV and 6.1% against 577 mV and 6.0%) with 13 ps more delay, which is
why the clock buffer's slower edges were accepted.

Three blocks kept their currents. Halving the cml_divider's latch currents saved 0.75 mA but
doubled its delay to 56 ps and raised its swing to 0.34 V through the bleeds, which moves the 8:4
stage's clock against the retimers' by 26 ps. The cmos_to_cml shifters and the TSPC cells hold a
small share. The shifters' cascode base was raised by about 28 mV for the device limit at the hot
corner, which leaves their current as it was.

The lane at the typical corner
------------------------------

Two runs of the lane bench's own run_lane at typ (codes 680 and 335, pre 1 and post 10, 110 bits
of pre-roll and 128 compared bits, the other blocks as committed on 2026-12-20) were made on
2026-12-21, the first with the current cuts and the second with the shifter's cascode base moved as
well. They gave:

=========================  ===================  ===================  ===================
Figure                     CI run, 2026-12-20   First run            Second run
=========================  ===================  ===================  ===================
errors                     0 of 128             0 of 128             0 of 128
eye height, width          164.5 mV, 0.71 UI    164.8 mV, 0.71 UI    164.9 mV, 0.71 UI
energy                     26.14 pJ/bit         23.54 pJ/bit         23.54 pJ/bit
power, both supplies       261 mW               235 mW               235 mW
far-end baseline                                -0.06 mV             -0.06 mV
worst tail error at start                       1.23% (pre)          1.07% (pre)
CPU s a bit                5.45                 6.13                 5.65
=========================  ===================  ===================  ===================

The lane saved 26 mW, as the unit benches' 10.37 mA at 2.5 V predicts. The energy is now under the
specification's 25 pJ/bit, and 9.5 pJ/bit over the plan's 14. Of what remains, 4.0 pJ/bit are the
clock line terminations, and the three CML groups above are 5.0 pJ/bit over their lines in the
plan.
