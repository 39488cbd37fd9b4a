Channel ladder reflected with the delay taken out
=================================================

The first ladder put the skin-effect loss in its series arms and the dielectric loss in its
shunt arms, as the physical line does, and gave the ladder only 100 to 200 ps of the 2.4 ns
delay so that twenty sections would reach 10 GHz. Its return loss was only 17 to 19 dB from
100 MHz to 5 GHz, where the same branches spread along the whole 2.4 ns line give 23 dB or
more.

The characteristic impedance of a ladder is the square root of its series impedance over its
shunt admittance. In the full line the loss terms are small beside the reactance of 2.4 ns of
inductance and capacitance, so they barely move that ratio. With most of the inductance and
capacitance moved into the T line, the series resistance and the internal inductance of the
skin effect became comparable to what was left, and the two arms no longer rose in the same
proportion, because one follows the square root of frequency and the other frequency itself.

The ladder now has no bulk inductance or capacitance. Each shunt unit is the dual of a series
unit, with C equal to L and G equal to R divided by the square of 50 ohm, and the series units
are fitted to the sum of both losses. Each arm then carries half of the total loss, the
impedance ratio is 2500 square ohm at every frequency, and only the copper resistance at dc,
which stays in series, sets the return loss of about 31 dB. Eight sections keep the error
from lumping under 0.5 dB at 10 GHz.
