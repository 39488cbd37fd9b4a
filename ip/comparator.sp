.subckt comparator inp inn clk out vddl gnd

* clock inverter
xclockn clkb clk gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; two small reset gates
xclockp clkb clk vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice n for even edges

* first stage, integrates the input difference on fallp and falln
xtail tail clk gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; keeps tail low at 0.5 V common mode
xinp fallp inp tail gnd sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; wide for 0.5 V common mode at slow, no wider for kickback
xinn falln inn tail gnd sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matches xinp
xprechargep fallp clk vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; has the whole low phase
xprechargen falln clk vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xprechargep
cwirefallp fallp gnd 0.5f ; estimate, first stage wiring
cwirefalln falln gnd 0.5f ; estimate, first stage wiring

* latch, fed through heads that open as fallp and falln drop
* xequalize ties the heads together in the low phase, since each head otherwise starts the next
* decision from a level left by the last one, 0.6 mV apart at typ, enough to sway a 0.2 mV decision
xheadp headp fallp vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; small drop in series with the latch
xheadn headn falln vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches xheadp
xlatchpp decidep deciden headp vddl sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; regenerates from the low reset level
xlatchpn deciden decidep headn vddl sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; matches xlatchpp
xlatchnp decidep deciden gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; balances the pmos near mid-rail
xlatchnn deciden decidep gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; matches xlatchnp
xequalize headp clkb headn gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; has the whole low phase
xresetp decidep clkb gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; has the whole low phase
xresetn deciden clkb gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches xresetp
cwiredecidep decidep gnd 0.5f ; estimate, latch wiring
cwiredeciden deciden gnd 0.5f ; estimate, latch wiring

* buffers
* three inverters stand between the latch and any gate whose load depends on the held state,
* since with fewer the last decision shifts the trip point of the next one
xsetbn setb decidep gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; low threshold, fast fall
xsetbp setb decidep vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light load on the latch
xclearbn clearb deciden gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xsetbn
xclearbp clearb deciden vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xsetbp
xsetn set setb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; set falls in the low phase
xsetp set setb vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives a pull-down and an inverter
xclearn clear clearb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xsetn
xclearp clear clearb vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xsetp
xsetpulln setpull set gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives one pull-up gate
xsetpullp setpull set vddl vddl sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; slow rise in the low phase, small kick on out
xclearpulln clearpull clear gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xsetpulln
xclearpullp clearpull clear vddl vddl sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; matches xsetpullp

* set-reset latch, held by weak keepers while the latch resets
xoutup out setpull vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the flip-flop and wire
xoutdown out clear gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the flip-flop and wire
xoutbup outb clearpull vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xoutup
xoutbdown outb set gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xoutdown
xkeepn out outb gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, overridden by xoutup
xkeepp out outb vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, overridden by xoutdown
xkeepbn outb out gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, overridden by xoutbup
xkeepbp outb out vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, overridden by xoutbdown
cwireoutb outb gnd 1f ; estimate, latch wiring

.ends comparator
