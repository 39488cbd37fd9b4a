Tap bias switches and cascode bias at the cold corner
=====================================================

The first split steered each cascoded unit group with a single sg13_hv_nmos switch to each
output, its gate at vdd when on. With the output pins lifted by 0.5 V at the cold corner, the
main output lost 41% of its current at 1.38 V and the pre output lost 6% at 1.30 V. The switch
source sits at the pin, so with vdd at 2.375 V and the body effect of a source 1.3 V above the
substrate, the gate no longer had enough overdrive and the switch cut off. Each switch is now a
transmission gate with an sg13_hv_pmos beside the nmos. The pmos gets stronger as the pin rises,
and the same lift now changes the output current by 0.35% at most at the cold corner and by
0.05% at the typical corner.

The cascode gate comes from a unit diode and a replica cascode in series, fed one unit current
through an nmos mirror. Holding the unit drains exactly at v(in) needs the replica's source at
v(in), and with the replica's well at vdd its Vsg reached about 1.2 V at the cold corner. The
two Vsg then left the cascode gate line at 84 mV above gnd, and the nmos sink that sets the
replica current fell into triode. Running the level diode at a quarter of the unit density kept
the stack under vdd, but it held the unit drains 0.26 V above v(in) and cost 0.33% of gain at
the typical corner and 0.44% at the slow corner. The replica and every cascode now sit in wells
tied to their sources, so there is no body effect and the unit drains stay at v(in). The gate
line sits at 0.33 V at the cold corner, and the split is within 0.03% of its ideal shares at
every corner.

After the change to transmission gates, a code step took 13 ns to settle within 1% and moved
v(in) by 2.5 mV. The cross-coupled shifters pull down fast and pull up slowly, so for about a
nanosecond a group had both of its gates off. Its drain rose 0.6 V, which kicked the shared
cascode gate line up by 0.19 V, and only the 7.5 uA sink could pull it back. Each gate now turns
on from the fast shifter edge and off from the slow one, through a small inverter for the nmos
gates, so a group always reaches its new output before it leaves the old one. Settling is now 4
ns and v(in) moves by 0.4 mV. The code inverters are also sg13_hv devices on vddl, because a
fast code edge kicked an lv inverter's output to 1.30 V at the fast corner, close to the 1.32 V
limit.
