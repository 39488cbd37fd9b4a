Retimer latches below the Vce floor
===================================

The first retimer was two latches of 0.3 V swing at collector level, with q taken
straight from the slave. The unit bench found an npn13G2 Vce of 0.22 V at the
typical corner, on a hold pair of the master while the latch was transparent. In
a pair whose clock transistor is off, the transistor with its base at vdd still
has its collector at the low level. With no current its emitter floats up to
within a small Vbe of the base, so its Vce is that Vbe less the swing. The
interface then held every signal npn13G2 at 0.4 V or more, idle devices
included.

Each upper pair now bleeds about 55 uA from its emitter node into the tail
through a rppd resistor, so that the idle pair keeps a useful Vbe. The bleed
alone was not enough. With 0.3 V latches it reached only 0.32 V at the slow
corner, so both latches now swing 0.2 V and a separate npn13G2 pair restores the
0.3 V output. The worst Vce over the five corners is now 428 mV, at the slow
corner.

The first bleed resistors were rhigh, and at the hot corner the slave lost its
state about 150 ps into the low clock phase. The negative temperature
coefficient and the low best-case sheet of rhigh raise its bleed from about
85 uA to about 130 uA. That current flows through the idle data pair into the
high side of the held state, and the 0.5 mA hold pair could no longer outweigh
it. The bleeds are now rppd, whose current stays between 50 and 60 uA at the
typical, slow and hot corners, and the bench now counts a bit as wrong unless q
still holds it 390 ps after its edge.

Output buffer current
---------------------

The output buffer ran at 1.3 mA into 226 ohm. Cut to 0.8 mA into 375 ohm, the unit bench at the
slow corner counted 63 of 117 bits wrong, with a clock-to-q delay of 48 ps against 40 ps at the
typical corner. The likely limit is the bench's check of half the swing 80 ps after the edge: at
375 ohm the output route and the three mux4 inputs give a time constant of about 34 ps, which
leaves little room at 105 C on the wcs card. The buffer now runs at 1.0 mA into 300 ohm. All bits
are right at the slow corner, with 42 ps clock-to-q, 14 ps setup and 4 ps hold.
