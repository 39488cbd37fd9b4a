Crossed corners
===============

The locked corners move process, supply and temperature together. ``make crossed`` runs every
block's unit bench at the crossings that the specification's ranges also allow, outside CI, and
writes build/crossed/results.txt. A bench that stops (no operating point, a time step too small)
is recorded as failed. The unit benches print figures and hold no limits of their own, so a
figure that is out of place has to be read from the results.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Resistors and capacitors
     - vdd, vddl
     - Temperature
   * - cold (the locked corner)
     - ss, HBT wcs
     - wcs
     - 2.375 V, 1.14 V
     - -40 C
   * - fast_hot_low
     - ff, HBT bcs
     - bcs
     - 2.375 V, 1.14 V
     - 105 C
   * - slow_devices_fast_passives
     - ss, HBT wcs
     - bcs
     - 2.375 V, 1.14 V
     - 105 C
   * - fast_devices_slow_passives
     - ff, HBT bcs
     - wcs
     - 2.625 V, 1.26 V
     - -40 C

Results
-------

Run of 2026-12-21 (``benches/crossed.py`` at low priority beside a CI run), on the blocks as
committed that day. Every unit bench that finished found its operating point and ran through at
every crossing. The runs of tspc_mux2 at every crossing, of tspc_divider at cold and of the
comparator at slow_devices_fast_passives had not finished when this note was written, and
their results are not recorded here. The figures that are out of place:

.. list-table::
   :header-rows: 1

   * - Block
     - Crossing
     - Figure
     - Against
   * - cml_mux2
     - slow_devices_fast_passives
     - 7 wrong bits, swing 191 mV, glitch 34%
     - no wrong bit and a glitch within 15% at the locked corners; the bcs loads with the
       slow devices' tail leave too little swing to switch the next stage
   * - comparator
     - cold
     - 16 wrong decisions
     - the locked cold corner itself; its unit bench had not been run there before
   * - cmos_to_cml
     - fast_devices_slow_passives
     - cascode Vce 1.603 V in transient
     - 1.6 V for a device fed from a high impedance (1.570 V at the hot corner)
   * - sense_select
     - cold, fast_devices_slow_passives
     - follower Vce 1.634 V and 1.791 V in transient
     - 1.6 V, since the followers' bases hang from the detectors' hold nodes
   * - cml_mux4
     - fast_devices_slow_passives
     - data pair Vce 134 mV at its lowest in transient
     - 178 mV at the slow corner; no wrong bit

These stay open in the pending list until each block is mended or the case is kept as a row.

cml_mux2 and the comparator after that run
------------------------------------------

Slave b of cml_mux2 lost its held bit at slow_devices_fast_passives (see the cml_mux2 notes),
and it now swings 150 mV from the same current. Its unit bench was rerun at the four crossings
with ``benches/crossed.py --jobs 1``. At cold, fast_hot_low and fast_devices_slow_passives the
swing, eye, current, Vce and timing stayed within 1% or 1 ps of the run above, and the glitch
fell a little at each (11.4 to 11.3%, 8.0 to 7.5% and 7.6 to 7.4%).

.. list-table::
   :header-rows: 1

   * - cml_mux2 at slow_devices_fast_passives
     - Before
     - After
   * - wrong bits
     - 7
     - 0
   * - swing, mean (mV)
     - 191
     - 245
   * - eye (mV)
     - -277
     - 214
   * - glitch (%)
     - 34.4
     - 9.1
   * - current (mA)
     - 2.26
     - 2.26
   * - setup, hold (ps)
     - -56, no pass
     - -56, no pass

The setup and hold search still finds no passing point on the hold side at this crossing. A
run with the search stepping outward from 40 ps up to 200 ps after the edge found none either,
while the main run, with the data changing midway between edges, has no wrong bit. So the figure
is left open here rather than read as a margin.

The comparator is unchanged, and its 16 late decisions at the cold corner stay open. The cause
and a cell that was tried and not kept are in the comparator notes.
