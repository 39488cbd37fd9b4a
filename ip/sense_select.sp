.subckt sense_select peakp peakn cm thrpk thrcm sel0 sel1 swap inp inn vdd vddl gnd

* control complements at vddl
xsel0bn sel0b sel0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one shifter gate
xsel0bp sel0b sel0 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice n for even edges
xsel1bn sel1b sel1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one shifter gate
xsel1bp sel1b sel1 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice n for even edges
xswapbn swapb swap gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one shifter gate
xswapbp swapb swap vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice n for even edges

* level shifters to vdd, shiftN follows its control and shiftNb is the complement
xshift0n shift0b sel0 gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; beats the pmos with 1.14 V on its gate at cold
xshift0bn shift0 sel0b gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xshift0n
xshift0p shift0b shift0 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, yields to the nmos
xshift0bp shift0 shift0b vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xshift0p
xshift1n shift1b sel1 gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; beats the pmos with 1.14 V on its gate at cold
xshift1bn shift1 sel1b gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xshift1n
xshift1p shift1b shift1 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, yields to the nmos
xshift1bp shift1 shift1b vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xshift1p
xshiftsn shiftsb swap gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; beats the pmos with 1.14 V on its gate at cold
xshiftsbn shifts swapb gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xshiftsn
xshiftsp shiftsb shifts vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, yields to the nmos
xshiftsbp shifts shiftsb vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xshiftsp

* sel0 picks the peak
* the switches feed only gates, so on-resistance sets settling and not accuracy
xpeakpn peak shift0b peakp gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 0.2 V steps settle to 0.1 mV in 10 ns through three in series
xpeakpp peak shift0 peakp vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same switch
xpeaknn peak shift0 peakn gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same switch
xpeaknp peak shift0b peakn vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same switch

* sel1 picks the detector and its threshold
xdetectpeakn detect shift1b peak gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same switch
xdetectpeakp detect shift1 peak vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same switch
xdetectcmn detect shift1 cm gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same switch
xdetectcmp detect shift1b cm vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same switch
xthrpkn threshold shift1b thrpk gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same switch
xthrpkp threshold shift1 thrpk vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same switch
xthrcmn threshold shift1 thrcm gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same switch
xthrcmp threshold shift1b thrcm vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same switch

* swap
xdirectpn sidep shiftsb detect gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same switch
xdirectpp sidep shifts detect vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same switch
xdirectnn siden shiftsb threshold gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same switch
xdirectnp siden shifts threshold vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same switch
xcrosspn sidep shifts threshold gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same switch
xcrosspp sidep shiftsb threshold vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same switch
xcrossnn siden shifts detect gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same switch
xcrossnp siden shiftsb detect vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same switch

* follower bias
xrbias bias gnd gnd rppd w=0.5u l=311u ; 160 kohm, about 10 uA, rppd for its low temperature coefficient
xbias bias bias vdd vdd sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; source unit

* followers after the swap, so that the swapped pair cancels their offsets along with the dividers' mismatch
* the pmos lifts the level by a vgs and the npn takes it down by a vbe, and the npn drives the divider
* and the comparator's kickback from a low impedance, far from the switch tree
xsourcep followp bias vdd vdd sg13_hv_pmos w=10u l=0.5u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; two units, 20 uA
xfollowp gnd sidep followp followp sg13_hv_pmos w=10u l=0.4u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; wide for a low vgs, which leaves the source 0.3 V of headroom
xqemitp vdd followp emitp gnd npn13G2 Nx=1 ; 50 to 80 uA into the divider
xrtopp emitp inp gnd rppd w=0.5u l=15.3u ; 8 kohm, the divider's 4.3 kohm settles the comparator's kickback in 1 ns
xrbottomp inp gnd gnd rppd w=0.5u l=17.6u ; 9.2 kohm, a ratio of 0.535 keeps both thresholds in the comparator's range

xsourcen follown bias vdd vdd sg13_hv_pmos w=10u l=0.5u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; matches xsourcep
xfollown gnd siden follown follown sg13_hv_pmos w=10u l=0.4u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; matches xfollowp
xqemitn vdd follown emitn gnd npn13G2 Nx=1 ; matches xqemitp
xrtopn emitn inn gnd rppd w=0.5u l=15.3u ; matches xrtopp
xrbottomn inn gnd gnd rppd w=0.5u l=17.6u ; matches xrbottomp

* wire estimates
cpeak peak gnd 2f ; estimate, switch tree wiring
cdetect detect gnd 2f ; estimate, switch tree wiring
cthreshold threshold gnd 2f ; estimate, switch tree wiring
csidep sidep gnd 2f ; estimate, switch tree wiring
csiden siden gnd 2f ; estimate, switch tree wiring
cinp inp gnd 5f ; estimate, route to the comparator
cinn inn gnd 5f ; estimate, route to the comparator

.ends sense_select
