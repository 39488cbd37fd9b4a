.subckt output_stage prep pren mainp mainn postp postn ibpre ibmain ibpost ibsink ibkeep
+ tx_on padp padn vdd gnd

* terminations
xrterminationp vdd padp gnd rsil w=10u l=64.56u $ 46.0 ohm with contacts, 10 um for 20 mA
xrterminationn vdd padn gnd rsil w=10u l=64.56u $ matches xrterminationp
cwirep padp gnd 15f $ estimate, pad route
cwiren padn gnd 15f $ estimate, pad route

* output pairs, pre and post inverted
xqmainp padn mainp main_emitter gnd npn13G2 Nx=8 $ 24 mA at 3 mA per emitter
xqmainn padp mainn main_emitter gnd npn13G2 Nx=8 $ matches xqmainp
xqprep padp prep pre_emitter gnd npn13G2 Nx=2 $ 5.25 mA at 2.6 mA per emitter
xqpren padn pren pre_emitter gnd npn13G2 Nx=2 $ matches xqprep
xqpostp padp postp post_emitter gnd npn13G2 Nx=4 $ 11.25 mA at 2.8 mA per emitter
xqpostn padn postn post_emitter gnd npn13G2 Nx=4 $ matches xqpostp
cwiremain main_emitter gnd 10f $ estimate, tail route
cwirepre pre_emitter gnd 5f $ estimate, tail route
cwirepost post_emitter gnd 5f $ estimate, tail route

* idle pair emitters
* with its tail off a pair emitter follows the higher base, which left the tails at 1.65 V at the
* hot corner. About 1.4 uA pulls it below 1.4 V and takes 0.2% from a one-unit tail.
xrbleedmain main_emitter gnd gnd rhigh w=0.5u l=368u $ 1 Mohm
xrbleedpre pre_emitter gnd gnd rhigh w=0.5u l=368u $ matches xrbleedmain
xrbleedpost post_emitter gnd gnd rhigh w=0.5u l=368u $ matches xrbleedmain

* tails
* each tail copies its input at equal density: one reference emitter against 100 tail emitters,
* the same degeneration unit under every emitter
* the gate unit beside each reference drops what the 25 gate units drop under 100 base currents
xqsstackmain ibmain ibmain main_stack gnd npn13G2 Nx=1 $ cascode diode, splits the two vbe
xqsreferencemain main_stack main_reference_base main_reference_degen gnd npn13G2 Nx=1 $ tail density
xrreferencemain main_reference_degen gnd gnd rppd w=2u l=4.4u $ 600 ohm, 0.1 V at 0.17 mA
xqshelpermain helper_supply ibmain main_drive gnd npn13G2 Nx=1 $ beta helper
xqsloadmain main_drive main_drive main_load_degen gnd npn13G2 Nx=3 $ three times I(ibmain) in the helper
xrloadmain main_load_degen gnd gnd rppd w=2u l=4.4u m=3 $ one unit per emitter
xmreferencegatemain main_drive vdd main_reference_base gnd sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ a hundredth of xmtailgatemain
xmtailgatemain main_drive run main_base gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=25 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 25 units, small kick into main_drive
xmtailoffmain main_base idle gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ empties the base line in 1 ns
xqstailmain main_emitter main_base main_degen gnd npn13G2 Nx=10 m=10 $ 100 x I(ibmain), 0.24 mA per emitter at 24 mA
xrtailmain main_degen gnd gnd rppd w=2u l=4.4u m=100 $ one unit per emitter

xqsstackpre ibpre ibpre pre_stack gnd npn13G2 Nx=1 $ cascode diode, splits the two vbe
xqsreferencepre pre_stack pre_reference_base pre_reference_degen gnd npn13G2 Nx=1 $ tail density
xrreferencepre pre_reference_degen gnd gnd rppd w=2u l=20u $ 2.6 kohm, 0.1 V at 38 uA
xqshelperpre helper_supply ibpre pre_drive gnd npn13G2 Nx=1 $ beta helper
xqsloadpre pre_drive pre_drive pre_load_degen gnd npn13G2 Nx=3 $ three times I(ibpre) in the helper
xrloadpre pre_load_degen gnd gnd rppd w=2u l=20u m=3 $ one unit per emitter
xmreferencegatepre pre_drive vdd pre_reference_base gnd sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ a hundredth of xmtailgatepre
xmtailgatepre pre_drive run pre_base gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=25 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xmtailgatemain
xmtailoffpre pre_base idle gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xmtailoffmain
xqstailpre pre_emitter pre_base pre_degen gnd npn13G2 Nx=10 m=10 $ 100 x I(ibpre)
xrtailpre pre_degen gnd gnd rppd w=2u l=20u m=100 $ one unit per emitter

xqsstackpost ibpost ibpost post_stack gnd npn13G2 Nx=1 $ cascode diode, splits the two vbe
xqsreferencepost post_stack post_reference_base post_reference_degen gnd npn13G2 Nx=1 $ tail density
xrreferencepost post_reference_degen gnd gnd rppd w=2u l=9.5u $ 1.26 kohm, 0.1 V at 80 uA
xqshelperpost helper_supply ibpost post_drive gnd npn13G2 Nx=1 $ beta helper
xqsloadpost post_drive post_drive post_load_degen gnd npn13G2 Nx=3 $ three times I(ibpost) in the helper
xrloadpost post_load_degen gnd gnd rppd w=2u l=9.5u m=3 $ one unit per emitter
xmreferencegatepost post_drive vdd post_reference_base gnd sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ a hundredth of xmtailgatepost
xmtailgatepost post_drive run post_base gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=25 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xmtailgatemain
xmtailoffpost post_base idle gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xmtailoffmain
xqstailpost post_emitter post_base post_degen gnd npn13G2 Nx=10 m=10 $ 100 x I(ibpost)
xrtailpost post_degen gnd gnd rppd w=2u l=9.5u m=100 $ one unit per emitter

* keepers
xmkeeperfeed keeper_in ibkeep vdd vdd sg13_hv_pmos w=8u l=1u ng=1 m=32 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ I(in), the 32 units of the tap_bias diode
xqsstackkeeper keeper_in keeper_in keeper_stack gnd npn13G2 Nx=1 $ cascode diode, splits the two vbe
xqsreferencekeeper keeper_stack keeper_reference_base keeper_reference_degen gnd npn13G2 Nx=1 $ keeper density
xrreferencekeeper keeper_reference_degen gnd gnd rppd w=2u l=4.4u $ as xrreferencemain
xqshelperkeeper helper_supply keeper_in keeper_drive gnd npn13G2 Nx=1 $ beta helper
xqsloadkeeper keeper_drive keeper_drive keeper_load_degen gnd npn13G2 Nx=3 $ three times I(in) in the helper
xrloadkeeper keeper_load_degen gnd gnd rppd w=2u l=4.4u m=3 $ one unit per emitter
xmreferencegatekeeper keeper_drive vdd keeper_reference_base gnd sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ a hundredth of xmkeepergate
xmkeepergate keeper_drive idle keeper_base gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=25 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xmtailgatemain
xmkeeperoff keeper_base run gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xmtailoffmain
xqskeeperp sink_top_p keeper_base keeper_degen_p gnd npn13G2 Nx=10 m=5 $ 50 x I(in), half the tail
xrkeeperp keeper_degen_p gnd gnd rppd w=2u l=4.4u m=50 $ one unit per emitter
xqskeepern sink_top_n keeper_base keeper_degen_n gnd npn13G2 Nx=10 m=5 $ matches xqskeeperp
xrkeepern keeper_degen_n gnd gnd rppd w=2u l=4.4u m=50 $ one unit per emitter

* pad sinks
xmsinkdiode ibsink ibsink vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ the bias dac load
xmsinkfeed sink_in ibsink vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ four times I(ibsink)
xqsstacksink sink_in sink_in sink_stack gnd npn13G2 Nx=1 $ cascode diode, splits the two vbe
xqsreferencesink sink_stack sink_base sink_reference_degen gnd npn13G2 Nx=1 $ sink density
xrreferencesink sink_reference_degen gnd gnd rppd w=2u l=3.4u $ 470 ohm, 0.1 V at 0.2 mA
xqshelpersink helper_supply sink_in sink_base gnd npn13G2 Nx=1 $ beta helper
xqsloadsink sink_base sink_base sink_load_degen gnd npn13G2 Nx=3 $ three times 4 x I(ibsink) in the helper
xrloadsink sink_load_degen gnd gnd rppd w=2u l=3.4u m=3 $ one unit per emitter
xqssinkp sink_top_p sink_base sink_degen_p gnd npn13G2 Nx=5 m=5 $ 100 x I(ibsink), 0.32 mA per emitter at 8 mA
xrsinkp sink_degen_p gnd gnd rppd w=2u l=3.4u m=25 $ one unit per emitter
xqssinkn sink_top_n sink_base sink_degen_n gnd npn13G2 Nx=5 m=5 $ matches xqssinkp
xrsinkn sink_degen_n gnd gnd rppd w=2u l=3.4u m=25 $ one unit per emitter
xqscascodep padp cascode sink_top_p gnd npn13G2 Nx=7 $ 20 mA in idle at full scale
xqscascoden padn cascode sink_top_n gnd npn13G2 Nx=7 $ matches xqscascodep

* cascode line
* the sinks and keepers put about 150 fF on each cascode emitter, which loaded the pad with 70 fF at
* 4 GHz through a cascode base held only by the diode
xqscascodediode vdd vdd cascode gnd npn13G2 Nx=10 $ 2 uA per emitter, near vdd - 0.75 V
xrcascodediode cascode gnd gnd rppd w=0.5u l=170u $ 20 uA
xccascode cascode gnd cap_cmim w=26u l=26u $ 1 pF, an ac ground at 4 GHz

* helper supply
* one diode and 0.1 V below vdd: a helper whose tail input is zero sits near 0.2 V, and this keeps it
* under 1.6 V at the hot corner while the main helper keeps 0.3 V at the cold corner. it needs some
* helper current, so with the modulation and bias codes both at 0 the helpers pass 1.6 V
xqshelperdiode vdd vdd helper_diode gnd npn13G2 Nx=1 $ 0.5 to 0.9 mA of helper current
xrhelpersupply helper_diode helper_supply gnd rsil w=2u l=60u $ 215 ohm

* tx_on to vdd levels
* idle falls before run rises, so no base line is grounded while its helper drives it
xmshift shift tx_on gnd gnd sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ beats xmshiftp at vddl 1.14 V
xmshiftp shift tx_on vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak, 1 ns pull-up at 0 V
xmonp on shift vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ light load on shift
xmonn on shift gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ light load on shift
xmidlep idle on vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1 m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 25 gate units and three base switches in 1 ns
xmidlen idle on gnd gnd sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as xmidlep
xmrunp run idle vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 75 gate units in 1 ns
xmrunn run idle gnd gnd sg13_hv_nmos w=8u l=0.5u ng=1 m=3 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 75 gate units in 0.3 ns
.ends output_stage
