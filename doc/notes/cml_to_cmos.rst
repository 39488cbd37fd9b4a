Converter swing, overshoot and pair headroom
============================================

The first converter took the CML clock through emitter followers and coupled the 300 mV
follower swing into an inverter biased at its trip point. The inverter's gate then moved only
about 0.15 V either side of the trip point. That leaves almost no overdrive at the cold corner,
where the lv thresholds are highest and vddl is 1.14 V, and there the first inverter's output no
longer reached 0.85 V within a half period, so the clock was lost. An npn pair now amplifies the
followers' swing to about one Vbe at its collectors before the coupling capacitor. Its gate swings
0.64 to 0.77 V at every corner, and the cold delay is about 230 ps.

Once the converter ran at every corner, the output reached 1.329 V at the fast corner, above the 1.32 V lv
limit at vddl of 1.26 V. The output inverter's input edge couples through its gate-drain
capacitance into out before the nMOS conducts, and the pMOS that is turning off cannot hold the
node. Resizing the last two stages did not move the peak by more than 10 mV. The output nMOS and
pMOS gates now have their own drivers, skewed so that the nMOS turns on before the pMOS turns off,
and out overshoots by about 20 mV. The drivers' own gates overshoot by up to 54 mV at the fast
corner, which set the first inverter's size. The whole block now peaks at 1.314 V.

With a fixed tail current and 1 V of collector swing, the conducting pair device came down to
0.40 V Vce at the hot corner, where the pair's tail sits two Vbe below vdd and Vbe is smallest.
Diode clamps across the collector loads now hold the swing to one Vbe. The swing then shrinks at
105 C, where the headroom is short, and grows at -40 C, where the first inverter needs it. The
pair keeps 0.70 V Vce at the hot corner.
