Tap bias
========

Design
------

The modulation DAC pulls its current I(in) through a diode of 32 hv pMOS units (W = 8 um,
L = 1 um). Ten units feed the main output directly, and seven binary groups (pre 1, 2, 4 and
post 1, 2, 4, 8 units) each feed either their own output or the main output through a pair of
transmission gates. The outputs source npre/32, (32 - npre - npost)/32 and npost/32 of I(in)
into the output stage's references. The input diode's gate is also the ibkeep line, from which
the output stage copies I(in) for its keepers with 32 units of the same size.

The units have no cascode. The output stage references sit at two vbe plus about 0.1 V of
degeneration, which is about 1.95 V at the cold corner and leaves 0.4 V across a unit. A unit of
W/L = 8 still copies the diode there within 1%, although the diode itself sits at about 0.97 V.
Every unit sees nearly the same drain voltage, so the split itself stays within 0.4%.

Each group's gates turn on from the fast edge of its level shifter and off from the slow one, so
a group always reaches its new output before it leaves the old one and its drain never floats.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - in
     - input diode, pulled by the modulation DAC, up to 240 uA
   * - pre0 .. pre2, post0 .. post3
     - split codes, 1.2 V logic; pre 0 to 7, post 0 to 15 units of 32
   * - outpre, outmain, outpost
     - currents into the output stage's tail inputs
   * - vdd, vddl, gnd
     - supplies

Results
-------

The unit testbench (benches/blocks/tap_bias.sp) loads each output with a diode-connected npn13G2
over a degenerated one, the output stage reference in two devices, with the output stage's
degeneration units. It runs six splits (pre 0, 1, 3 and 7 against post 0, 5, 10 and 15) at 240,
167 and 30 uA, lifts each pin by 0.15 V in turn, and steps the code from pre 3, post 5 to pre 1,
post 10 and back.

.. list-table:: Unit testbench at each corner
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold
     - hot
   * - share against npre/32 etc. of I(in), worst (%)
     - 0.79
     - 0.90
     - 0.78
     - 0.98
     - 1.48
   * - total at 240 uA, pre 7 and post 15 (%)
     - -0.14
     - -0.15
     - -0.07
     - -0.75
     - 0.42
   * - highest pin at 240 uA, pre 0 and post 0 (V)
     - 1.78
     - 1.67
     - 1.87
     - 1.92
     - 1.60
   * - change with the main pin lifted by 0.15 V (%)
     - -0.23
     - -0.25
     - -0.23
     - -0.47
     - -0.17
   * - code step, main output within 1% (ns)
     - 4.7
     - 6.9
     - 3.3
     - 5.5
     - 4.8
   * - input node kick on the code step (mV)
     - 0.63
     - 0.58
     - 0.68
     - 0.46
     - 0.80

The worst share error is at 30 uA at the hot corner, where the pins sit near 1.3 V and the units
see about 0.5 V more than the diode. At the cold corner with pre 0 and post 0 the main pin
reaches 1.92 V and still delivers 99.0% of its share.

Notes
-----

The first split steered each unit group with a single sg13_hv_nmos switch. With the pins lifted
at the cold corner the main output lost 41% of its current at 1.38 V, because the switch source
sat at the pin and the gate had no overdrive left. Each switch is a transmission gate, and the
pMOS half carries the current at high pins.

The following split held every unit drain at v(in) with pMOS cascodes. The new output stage
references sit near 1.95 V at the cold corner, which left the cascoded units no room, so the
cascodes and their bias chain were removed and the units were made four times wider.

With the transmission gates a code step at first took 13 ns to settle, because the cross-coupled
shifters pull down fast and pull up slowly and a group had both gates off for about a
nanosecond. The make-before-break drive described above fixed it. The code inverters are hv
devices on vddl, because a fast code edge kicked an lv inverter's output to 1.30 V at the fast
corner.

The in node carries the gates of 96 units (the diode, the outputs and the output stage's keeper
feed), which the modulation DAC slews down at power-up, so ibkeep took 15.9 ns at typ and sets
the main and post tails' start. Units of 8 um or 4 um by 0.5 um, and a split with eight diode
units and outputs four times the input, were tried for it, and each left the start bench's
slow-corner operating point unfound beside the other start-up changes (start note). With gates
of 1 um width and the output stage's pre helper at eight load emitters, the pre tail's base line
settled at 21.4 ns instead of 24.3 ns at typ, but that revision was taken back as a whole.
