Divider idle pairs and unbiased tails
=====================================

The first divider used plain two-level latches, with nothing on a pair's emitter but its clock
device. At the typical corner the devices of the idle pair in each latch came down to 0.36 V
Vce. An idle pair carries no current, so its emitter drifts up toward its high base while one of
its collectors sits at the low output level. Each pair emitter now bleeds about 0.14 mA to gnd
through an rppd resistor, which holds the idle emitter one Vbe below its base. The worst case is
now 0.41 V at the hot corner.

A bleed on the track pair alone cost swing. The other latch toggles while this one holds, so the
idle track pair then steers its bleed into the output that should stay high. Without any
compensation the differential swing of oi fell from 315 to 254 mV in every hold phase, and that of
oq from 324 to 244 mV. A keep pair with the same bases and crossed collectors now carries an equal
bleed into the other output. The track pair's bleed then only lowers the common mode, and the high
level sits about 36 mV below vdd.

The bleeds first went to the tail node. At zero bias they fed the tail from the pair emitters and
lifted the sink drains to 2.1 V, and still to 1.4 V once a 10 kohm tail pull-down was added. With
the bleeds taken to gnd and a 7.5 kohm pull-down on each tail, the drains stay below 0.93 V at the
typical corner and 1.18 V at the hot corner, including the kick from the bias gate as it steps up.
