Crossed corners
===============

The locked corners move process, supply and temperature together. ``make crossed`` runs every
block's unit bench at the crossings that the specification's ranges also allow, outside CI, and
writes build/crossed/results.txt. Each bench runs in time, and its operating point then goes
through the devices bench, whose DC figures are judged against the limits of the device rows. A
bench that stops (no operating point, a time step too small) is recorded as failed, and a DC
figure beyond its row's limit as a finding. The unit benches hold no limits of their own, so a
transient figure that is out of place has to be read from the results.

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

Run of 2026-12-22 (``benches/crossed.py --jobs 5`` on every block but cml_mux2, and
``benches/crossed.py --jobs 2 cml_mux2`` after its masters were mended, both on the blocks as
committed with this note). Every unit bench found its operating point and ran through at every
crossing, and no bench has a wrong bit or a wrong decision. In DC every figure lies within the
device rows at every crossing. The worst are a bias-fed Vce of 1.533 V (the cmos_to_cml cascode
at fast_devices_slow_passives), a signal Vce of 1.754 V (the cml_to_cmos pair at cold) and a
smallest signal Vce of 0.442 V (the cml_divider at fast_hot_low). The pad bench holds no device,
and tap_bias holds only sg13_hv devices, which no device row judges. The 84 runs took 104 CPU
minutes, of which tspc_divider took 1204 s at the cold corner against 360 to 415 s at each of the
other crossings.

The figures that stand out are transient ones.

.. list-table::
   :header-rows: 1

   * - Block
     - Crossing
     - Figure
     - Against
   * - comparator
     - cold
     - 16 late decisions, 1332 ps from the clock edge at 0.5 V common mode
     - the logic's whole word clock of 6.4 ns (comparator note)
   * - comparator
     - fast_hot_low
     - 2 out faults, a kick of the held output at the rising clock edge
     - harmless to the logic, which reads the output 6.4 ns later (comparator note)
   * - cmos_to_cml
     - fast_devices_slow_passives
     - cascode Vce 1.603 V in transient, 1.533 V in DC
     - 1.6 V in DC for a device fed from a high impedance
   * - sense_select
     - cold, fast_devices_slow_passives
     - follower Vce 1.634 and 1.791 V in transient, 1.322 and 1.427 V in DC
     - 2.0 V in DC for a signal device driven from a MOS follower
   * - cml_mux4
     - fast_devices_slow_passives
     - data pair Vce 134 mV at its lowest in transient, smallest signal Vce 0.549 V in DC
     - no wrong bit
   * - tspc_mux2, tspc_divider, comparator
     - every crossing (tspc_mux2), fast_devices_slow_passives
     - lv peak 1.37 to 1.54 V (tspc_mux2), 1.42 V (tspc_divider) and 1.35 V (comparator) in
       transient, 1.26 V at most in DC
     - 1.32 V in DC (the pending lv_transient item covers the transient peaks)

The cml_mux2 figures at the crossings, after its masters were mended, are 0 wrong bits and setup
and hold of -9 and 14 ps (cold), -16 and 24 ps (fast_hot_low), -26 and 38 ps
(slow_devices_fast_passives) and -3 and 6 ps (fast_devices_slow_passives).

Earlier run and repairs
-----------------------

The first run, of 2026-12-21 and without the DC check, found 7 wrong bits of cml_mux2 at
slow_devices_fast_passives and 16 wrong decisions of the comparator at the cold corner, besides
the transient figures of cmos_to_cml, sense_select and cml_mux4 in the table above. Slave b of
cml_mux2 had lost its held bit, and it was mended on that day. The
setup and hold search of cml_mux2 then still found no passing hold point there, because both
masters lost their held bit when the data changed during the hold, and the masters' bleed was
cut from 20 to 15 uA on 2026-12-22 (cml_mux2 note). A unit test holds that case, one short run
at the crossing with the data changing 100 ps after the sampling edge, and the same run with
the earlier bleed patched into a copy of the cell gives 7 wrong bits. The comparator counted
16 wrong decisions at the cold corner because its bench read each decision 1 ns after the edge,
and it now reads them where the logic does. The runs of tspc_mux2, of tspc_divider at cold and
of the comparator at slow_devices_fast_passives had not finished then, and they have now.
