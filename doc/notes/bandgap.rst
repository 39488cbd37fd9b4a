Bandgap limit cycle after fast supply steps
===========================================

The first start-up sensed the core through a pMOS copy of half the collector
current, against a long nMOS pull-down whose gate sat at vdd, and switched a
pMOS from vdd onto vbg while the copy lost. It passed the 1 us supply ramp at
all five corners. After a 10 ns supply step at the fast and cold corners,
however, vbg never settled. At the fast corner it kept swinging between 0.82
and 1.74 V for the 6 us of the run. A second version gated the pull-down from
the mirror and used a smaller switch. It settled after the supply step, but a
100 uA pulse of 20 ns into vbg at the fast corner still left it swinging
between 0.55 and 1.40 V.

In the first version the pull-down drew 2.5 to 6.8 uA against a copy of 7 to
14 uA, so the start-up took over whenever the core current fell to about half
its value. In both versions the switch, once on, carried vbg far above its
level. The loop then drove the output pMOS gate up to vdd, and on the way back
the Miller capacitor dragged vbg down until the core was almost off, which
turned the switch on again.

The pull-down is now a 15 um long nMOS on the mirror gate, which carries 0.6
to 3.6 uA while the core runs and more only as the core turns off. It is set
against a full-size copy of the core current. The kick is an eight-to-one pMOS
mirror of the pull-down's surplus over that copy, so its current grows
smoothly as the core current falls. On the 1 us ramp it peaks at 12 uA. With
this start-up the block returns to its level at all five corners after 10 ns
supply steps, after supply dips to 1.0 V and to 0 V, and after current pulses
of 20 to 200 uA into or out of vbg. The larger start-up devices load the
mirror gate and vbg, so the zero resistor of the Miller network went from 15.6
to 23.3 kohm, which holds the phase margin between 57 and 70 degrees with the
200 fF load.

Unit bench results
==================

The unit bench first finds the operating point at the corner's supply, which must be the
running state since the start-up leaves no other, and then ramps the supply from zero over
1 us. Every corner finds that point with the kit's default options.

.. list-table:: Unit bench at each corner
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold
     - hot
   * - vbg in the operating point (mV)
     - 1200.7
     - 1209.1
     - 1196.1
     - 1206.1
     - 1192.2
   * - vbg within 1% after the ramp (ns)
     - 8.6
     - 12.4
     - 5.6
     - 10.5
     - 7.0
   * - vbg within 0.1% after the ramp (ns)
     - 17.2
     - 24.9
     - 21.4
     - 21.1
     - 23.2
   * - supply current (uA)
     - 61
     - 66
     - 60
     - 43
     - 88

In the driver level's power-up, with the supplies ramped over 100 ns, vbg lies within 1% of its
operating point well before the reference current arrives at every corner.
