Output stage mirror, gating and convergence failures
====================================================

The first input stage took each tail input into a diode-connected sg13_hv_nmos
of L = 1 um and copied it with a second one. At one unit of pre, 5.2 uA, the
pre tail came out 9% high at the typical corner. The input diode sat at 0.76 V
in weak inversion while the copy's drain sat at 1.68 V, and drain-induced
barrier lowering at that length made the copy carry more. Each input is now a
degenerated npn13G2 diode with an npn13G2 copy, whose Early voltage makes the
drain difference harmless, and an sg13_hv_nmos cascode from the cascode line
keeps the copy below 1.6 V. In DC the tails now follow 100 times their inputs
within 1.7% at every corner and split.

In the first transient the tails never turned off. A single weak pMOS pulled
the tx_on inverter output up through the gates of all the switch units, so the
node stayed near gnd for tens of nanoseconds. Once the gates did move, the
charge they pushed into the keeper's base line lifted it by 90 mV. The helper
follower can only source current, so the line stayed high, the keeper master
starved and the keeper loop fell into a relaxation cycle until the simulator
stopped on a too-small time step. The level shift now drives two full CMOS
inverters, one for run and one for idle. Each feed node carries a 3 pF MIM
capacitor, which makes it the dominant pole of its loop, and the helper
pull-downs draw about 180 uA to drain such a kick. A 5% step of the input
currents now settles with a time constant of about 2 ns and no overshoot at the
typical and slow corners.

With ideal input sources the operating point failed at the hot corner. ngspice
reported NaN in the self-heating node of the main pair and gave up after gmin,
source and transient stepping. The failure followed the stiff drive of the
pair bases: the same point converged with 30 ohm sources, or with the
self-heating of either main transistor turned off. A 10 ohm rsil resistor now
sits in series with every pair base, which adds roughly 1 ps to the input time
constant. The operating point now converges at all five corners for twenty
splits, data states and burst states, with ideal sources and with 10 ohm
sources.

With pre and post at zero units the swing run stopped on a too-small time step
at a data edge. The npn13G2 cascode of each idle master had no current
and sat saturated, and the solver failed on that device. The master cascodes are
now sg13_hv_nmos devices, which also pass the whole master current, and a
long pMOS on ibkeep trickles about I(in)/1100 into each feed node so that a
loop at zero units still conducts. The trickle adds 0.15 to 0.6% of one unit
to a tail.

At the cold corner the pad cascode reached 1.62 V on static data, because its
base line was one diode drop below vdd and that drop grew to 0.85 V in the
cold while the helpers drew about 1 mA through the same diode. The helpers now
have their own diode, and the cascode diode runs at about 2 uA per emitter.
The pad cascode now peaks at 1.55 V at the cold corner. In the same sweep a
pre or post pair at zero units reached 0.3 V on static data, because its
emitter floated up with no current. A 4 uA bleed on each pair emitter holds
every pair at 0.5 V or more.
