Predriver
=========

Design
------

A compensated divider (2 and 17 kohm with 97 fF across the top) lowers the cml_mux4 output by
0.25 V into an npn13G2 gain stage of 0.8 mA with 490 ohm loads. The gain stage tail is eight unit
sinks on the bias line under an npn cascode, whose base sits on a divider with 200 fF to ground.
Emitter followers of four emitters drive the output pair bases, each pulled down by 1.64 kohm.

The followers run at 0.25 mA per emitter. Their vbe is about 0.88 V at the cold corner against
0.93 V at 0.75 mA per emitter, so the output pairs' emitters sit about 45 mV higher. With the
predrivers, tap_bias and the output stage together the main tail keeps 0.47 V at the cold corner
with data and 0.40 V in calibration, without a loop. The price is the falling
edge, which the 1 mA pull-down sets.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - inp, inn
     - cml_mux4 output, vdd and 0.3 V below
   * - outp, outn
     - output pair bases, one vbe below the gain stage collectors
   * - bias
     - gate line of the unit sink (sg13_lv_nmos, W = 4 um, L = 0.5 um, 100 uA); eight units
   * - vdd, gnd
     - supply

Results
-------

The unit testbench (benches/blocks/predriver.sp) finds the operating point with inp low, then
runs 22 bits at 10 Gb/s into a main pair of eight emitters with an ideal 24 mA tail and a pad
stand-in.

.. list-table:: Unit testbench at each corner
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold
     - hot
   * - follower current per emitter (uA)
     - 271
     - 265
     - 301
     - 225
     - 324
   * - follower vbe (V)
     - 0.82
     - 0.76
     - 0.87
     - 0.88
     - 0.75
   * - output high level (V)
     - 1.68
     - 1.61
     - 1.75
     - 1.49
     - 1.88
   * - swing per side (mV)
     - 373
     - 384
     - 352
     - 381
     - 358
   * - rise and fall, 10 to 90% (ps)
     - 22, 34
     - 27, 45
     - 18, 24
     - 23, 42
     - 22, 28
   * - undershoot (%)
     - 8.6
     - 7.8
     - 8.7
     - 9.5
     - 7.1
   * - supply (mA)
     - 2.69
     - 2.50
     - 3.00
     - 2.27
     - 3.17

Notes
-----

The first predriver with a gain stage had input followers and a tail of twelve unit sinks. Every
falling output undershot by 16 to 18% of the swing, because the tail follows the higher base,
falls by about 0.13 V at each crossing, and the sinks' drain capacitance drew a third of the tail
current through the loads as a glitch. The tail now reaches the sinks through an npn cascode
whose base is held by 200 fF. The cascode needed about 0.3 V more room than the input followers
left at the cold corner, so a compensated divider took their place.

With the followers at 0.75 mA per emitter (two emitters, 1.5 mA) the outputs fell in 23 ps at
the typical corner but sat 0.925 V below the collectors at the cold corner. At
0.25 mA per emitter with two emitters the fall took 62 ps (80 ps at the cold corner), so the
followers have four emitters and 1 mA, which gives 34 ps at the typical corner and 42 ps at the
cold corner.
