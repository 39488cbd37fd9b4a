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
xpeakpn peak shift0b peakp gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; below 60 kohm with the pmos over 1.0 to 1.7 V
xpeakpp peak shift0 peakp vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries the top of the range
xpeaknn peak shift0 peakn gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same switch
xpeaknp peak shift0b peakn vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same switch

* sel1 picks the detector and its threshold
xdetectpeakn detect shift1b peak gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same switch
xdetectpeakp detect shift1 peak vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same switch
xdetectcmn detect shift1 cm gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same switch
xdetectcmp detect shift1b cm vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same switch
xthrpkn threshold shift1b thrpk gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same switch
xthrpkp threshold shift1 thrpk vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same switch
xthrcmn threshold shift1 thrcm gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same switch
xthrcmp threshold shift1b thrcm vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same switch

* swap
xdirectpn sidep shiftsb detect gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same switch
xdirectpp sidep shifts detect vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same switch
xdirectnn siden shiftsb threshold gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same switch
xdirectnp siden shifts threshold vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same switch
xcrosspn sidep shifts threshold gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same switch
xcrosspp sidep shiftsb threshold vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same switch
xcrossnn siden shifts detect gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same switch
xcrossnp siden shiftsb detect vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same switch

* buffer bias
xrbias vdd bias gnd rppd w=0.5u l=1730u ; 890 kohm, about 2 uA, rppd for its low temperature coefficient
xbias bias bias gnd gnd sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; tail unit

* buffers after the swap, so that the swapped pair cancels their offsets along with the dividers' mismatch
* each is a two-stage follower whose output stage sources the divider current
xtailp tailp bias gnd gnd sg13_hv_nmos w=4u l=2u ng=1 m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; three units, 6 uA sets the slew rate
xinputp gatep sidep tailp gnd sg13_hv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; long for gain, a low vgs keeps the tail saturated at 1.0 V
xfeedp mirrorp topp tailp gnd sg13_hv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; matches xinputp
xloadp mirrorp mirrorp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; load unit
xmirrorp gatep mirrorp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; load unit
xdrivep topp gatep vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; eight load units, 10 to 25 uA into the divider
xcompp topp zerop cap_cmim w=16u l=16u ; 0.39 pF miller capacitor, 10 to 35 MHz unity gain
xrzerop zerop gatep gnd rppd w=1u l=110u ; 28 kohm, 57 degrees or more of phase margin
xrtopp topp inp gnd rsil w=0.5u l=3640u ; 50 kohm, low enough for the comparator's kickback
xrbottomp inp gnd gnd rsil w=0.5u l=3640u ; matches xrtopp, halves the level

xtailn tailn bias gnd gnd sg13_hv_nmos w=4u l=2u ng=1 m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches xtailp
xinputn gaten siden tailn gnd sg13_hv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; matches xinputp
xfeedn mirrorn topn tailn gnd sg13_hv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; matches xinputp
xloadn mirrorn mirrorn vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; load unit
xmirrorn gaten mirrorn vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; load unit
xdriven topn gaten vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xdrivep
xcompn topn zeron cap_cmim w=16u l=16u ; matches xcompp
xrzeron zeron gaten gnd rppd w=1u l=110u ; matches xrzerop
xrtopn topn inn gnd rsil w=0.5u l=3640u ; matches xrtopp
xrbottomn inn gnd gnd rsil w=0.5u l=3640u ; matches xrtopp

* wire estimates
cpeak peak gnd 2f ; estimate, switch tree wiring
cdetect detect gnd 2f ; estimate, switch tree wiring
cthreshold threshold gnd 2f ; estimate, switch tree wiring
csidep sidep gnd 2f ; estimate, switch tree wiring
csiden siden gnd 2f ; estimate, switch tree wiring
cinp inp gnd 5f ; estimate, route to the comparator
cinn inn gnd 5f ; estimate, route to the comparator

.ends sense_select
