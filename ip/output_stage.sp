.subckt output_stage prep pren mainp mainn postp postn ibpre ibmain ibpost ibsink ibkeep
+ tx_on padp padn vdd gnd

* terminations
xrterminationp vdd padp gnd rsil w=10u l=64.56u $ 46.0 ohm with contacts, 10 um for 20 mA
xrterminationn vdd padn gnd rsil w=10u l=64.56u $ matches xrterminationp
cwirep padp gnd 15f $ estimate, pad route
cwiren padn gnd 15f $ estimate, pad route

* output pairs, pre and post inverted
* The 10 ohm base resistors let the operating point converge at the hot corner when the
* inputs come from stiff sources, and add about 1 ps to the input time constant.
xrmainp mainp mainp_base gnd rsil w=4u l=4.5u $ 10 ohm
xrmainn mainn mainn_base gnd rsil w=4u l=4.5u $ 10 ohm
xrprep prep prep_base gnd rsil w=4u l=4.5u $ 10 ohm
xrpren pren pren_base gnd rsil w=4u l=4.5u $ 10 ohm
xrpostp postp postp_base gnd rsil w=4u l=4.5u $ 10 ohm
xrpostn postn postn_base gnd rsil w=4u l=4.5u $ 10 ohm
xqmainp padn mainp_base main_emitter gnd npn13G2 Nx=8 $ 24 mA at 3 mA per emitter
xqmainn padp mainn_base main_emitter gnd npn13G2 Nx=8 $ matches xqmainp
xqprep padp prep_base pre_emitter gnd npn13G2 Nx=2 $ 5.25 mA at 2.6 mA per emitter
xqpren padn pren_base pre_emitter gnd npn13G2 Nx=2 $ matches xqprep
xqpostp padp postp_base post_emitter gnd npn13G2 Nx=4 $ 11.25 mA at 2.8 mA per emitter
xqpostn padn postn_base post_emitter gnd npn13G2 Nx=4 $ matches xqpostp
cwiremain main_emitter gnd 10f $ estimate, tail route
cwirepre pre_emitter gnd 5f $ estimate, tail route
cwirepost post_emitter gnd 5f $ estimate, tail route

* emitter bleeds
* About 4 uA keeps a pair at zero units, and every pair in burst idle, out of saturation on
* static data.
xrbleedmain main_emitter gnd gnd rppd w=0.5u l=350u $ 180 kohm
xrbleedpre pre_emitter gnd gnd rppd w=0.5u l=350u $ 180 kohm
xrbleedpost post_emitter gnd gnd rppd w=0.5u l=350u $ 180 kohm

* tails
xqstailmain1 main_emitter main_tail_base main_degen1 gnd npn13G2 Nx=10 $ 1.2 mA per emitter at full scale
xqstailmain2 main_emitter main_tail_base main_degen2 gnd npn13G2 Nx=10 $ second half of main
xrtailmain1 main_degen1 gnd gnd rsil w=2u l=13u m=10 $ 50 ohm per emitter
xrtailmain2 main_degen2 gnd gnd rsil w=2u l=13u m=10 $ 50 ohm per emitter
xqstailpost post_emitter post_tail_base post_degen gnd npn13G2 Nx=10 $ 1.1 mA per emitter at full scale
xrtailpost post_degen gnd gnd rsil w=2u l=13u m=10 $ 50 ohm per emitter
xqstailpre pre_emitter pre_tail_base pre_degen gnd npn13G2 Nx=5 $ 1.05 mA per emitter at full scale
xrtailpre pre_degen gnd gnd rsil w=2u l=13u m=5 $ 50 ohm per emitter

* pad sinks and keepers under one cascode per pad
xqscascodep padp cascode sink_top_p gnd npn13G2 Nx=7 $ 20 mA in idle at full scale
xqscascoden padn cascode sink_top_n gnd npn13G2 Nx=7 $ matches xqscascodep
xqssinkp sink_top_p sink_base sink_degen_p gnd npn13G2 Nx=8 $ 8 mA at 1 mA per emitter
xqssinkn sink_top_n sink_base sink_degen_n gnd npn13G2 Nx=8 $ matches xqssinkp
xrsinkp sink_degen_p gnd gnd rsil w=2u l=13u m=8 $ 50 ohm per emitter
xrsinkn sink_degen_n gnd gnd rsil w=2u l=13u m=8 $ 50 ohm per emitter
xqskeeperp sink_top_p keeper_base keeper_degen_p gnd npn13G2 Nx=10 $ 12 mA at 1.2 mA per emitter
xqskeepern sink_top_n keeper_base keeper_degen_n gnd npn13G2 Nx=10 $ matches xqskeeperp
xrkeeperp keeper_degen_p gnd gnd rsil w=2u l=13u m=10 $ 50 ohm per emitter
xrkeepern keeper_degen_n gnd gnd rsil w=2u l=13u m=10 $ 50 ohm per emitter

* cascode line and helper supply
xqscascodediode vdd vdd cascode gnd npn13G2 Nx=10 $ 2 uA per emitter, near vdd - 0.8 V when cold
xrcascodediode cascode gnd gnd rppd w=0.5u l=170u $ 20 uA
xqshelperdiode vdd vdd helper_supply gnd npn13G2 Nx=10 $ 1 mA of helper current

* tx_on to vdd levels
xmshiftn shift tx_on gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wins at 1.14 V
xmshiftp shift tx_on vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak, half on at vddl
xmrunn run shift gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 36 switch gates
xmrunp run shift vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 36 switch gates
xmidlen idle run gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 23 switch gates
xmidlep idle run vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 23 switch gates

* main input copy
xqsmaininput ibmain ibmain main_input_degen gnd npn13G2 Nx=1 $ 240 uA full scale
xrmaininput main_input_degen gnd gnd rppd w=2u l=2.8u $ 0.1 V at full scale
xqsmaincopy main_copy_low ibmain main_copy_degen gnd npn13G2 Nx=1 $ matches xqsmaininput
xrmaincopy main_copy_degen gnd gnd rppd w=2u l=2.8u $ matches xrmaininput
xmmaincopycascode main_copy cascode main_copy_low gnd sg13_hv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ copy below 1.6 V
xmmaindiode main_copy main_copy vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 60 uA per unit
xmmainfeed main_feed main_copy vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=20 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ five times, tail density

* main master
* The trickle of about I(in)/1100 keeps a loop at zero units conducting, which the simulator needs.
xmmaintrickle main_feed ibkeep vdd vdd sg13_hv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.15 uA
xmcascodemain main_feed cascode main_master gnd sg13_hv_nmos w=10u l=0.5u ng=1 m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ master near tail Vce
xcholdmain main_feed gnd cap_cmim w=45u l=45u $ 3 pF dominant pole
xqsmastermain main_master main_master_base main_master_degen gnd npn13G2 Nx=1 $ one twentieth of main
xrmastermain main_master_degen gnd gnd rsil w=2u l=13u $ 50 ohm
xqshelpermain helper_supply main_feed main_drive gnd npn13G2 Nx=1 $ base current of 21 emitters
xrhelpermain main_drive gnd gnd rppd w=1u l=19u $ 5 kohm, 180 uA
xmmasterswitchmain main_drive vdd main_master_base gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit, same drop as the tail
xmtailswitchmain main_drive run main_tail_base gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=20 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twenty units
xmtailoffmain main_tail_base idle gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drains 1 pF in 1 ns

* post input copy
xqspostinput ibpost ibpost post_input_degen gnd npn13G2 Nx=1 $ 112.5 uA full scale
xrpostinput post_input_degen gnd gnd rppd w=2u l=6.6u $ 0.1 V at full scale
xqspostcopy post_copy_low ibpost post_copy_degen gnd npn13G2 Nx=1 $ matches xqspostinput
xrpostcopy post_copy_degen gnd gnd rppd w=2u l=6.6u $ matches xrpostinput
xmpostcopycascode post_copy cascode post_copy_low gnd sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ copy below 1.6 V
xmpostdiode post_copy post_copy vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 56 uA per unit
xmpostfeed post_feed post_copy vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=20 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ ten times, tail density

* post master
xmposttrickle post_feed ibkeep vdd vdd sg13_hv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.15 uA
xmcascodepost post_feed cascode post_master gnd sg13_hv_nmos w=10u l=0.5u ng=1 m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ master near tail Vce
xcholdpost post_feed gnd cap_cmim w=45u l=45u $ 3 pF dominant pole
xqsmasterpost post_master post_master_base post_master_degen gnd npn13G2 Nx=1 $ one tenth of post
xrmasterpost post_master_degen gnd gnd rsil w=2u l=13u $ 50 ohm
xqshelperpost helper_supply post_feed post_drive gnd npn13G2 Nx=1 $ base current of 11 emitters
xrhelperpost post_drive gnd gnd rppd w=1u l=19u $ 5 kohm, 180 uA
xmmasterswitchpost post_drive vdd post_master_base gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit, same drop as the tail
xmtailswitchpost post_drive run post_tail_base gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ ten units
xmtailoffpost post_tail_base idle gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drains the tail base

* pre input copy
xqspreinput ibpre ibpre pre_input_degen gnd npn13G2 Nx=1 $ 52.5 uA full scale
xrpreinput pre_input_degen gnd gnd rppd w=2u l=14.3u $ 0.1 V at full scale
xqsprecopy pre_copy_low ibpre pre_copy_degen gnd npn13G2 Nx=1 $ matches xqspreinput
xrprecopy pre_copy_degen gnd gnd rppd w=2u l=14.3u $ matches xrpreinput
xmprecopycascode pre_copy cascode pre_copy_low gnd sg13_hv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ copy below 1.6 V
xmprediode pre_copy pre_copy vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 52 uA per unit
xmprefeed pre_feed pre_copy vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=20 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ twenty times, tail density

* pre master
xmpretrickle pre_feed ibkeep vdd vdd sg13_hv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.15 uA
xmcascodepre pre_feed cascode pre_master gnd sg13_hv_nmos w=10u l=0.5u ng=1 m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ master near tail Vce
xcholdpre pre_feed gnd cap_cmim w=45u l=45u $ 3 pF dominant pole
xqsmasterpre pre_master pre_master_base pre_master_degen gnd npn13G2 Nx=1 $ one fifth of pre
xrmasterpre pre_master_degen gnd gnd rsil w=2u l=13u $ 50 ohm
xqshelperpre helper_supply pre_feed pre_drive gnd npn13G2 Nx=1 $ base current of 6 emitters
xrhelperpre pre_drive gnd gnd rppd w=1u l=19u $ 5 kohm, 180 uA
xmmasterswitchpre pre_drive vdd pre_master_base gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit, same drop as the tail
xmtailswitchpre pre_drive run pre_tail_base gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ five units
xmtailoffpre pre_tail_base idle gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drains the tail base

* sink master
xmsinkdiode ibsink ibsink vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 40 uA per unit
xmsinkfeed sink_feed ibsink vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=25 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 12.5 times, sink density
xmsinktrickle sink_feed ibkeep vdd vdd sg13_hv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.15 uA
xmcascodesink sink_feed cascode sink_master gnd sg13_hv_nmos w=10u l=0.5u ng=1 m=40 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ wide, master near sink Vce
xcholdsink sink_feed gnd cap_cmim w=45u l=45u $ 3 pF dominant pole
xqsmastersink sink_master sink_base sink_master_degen gnd npn13G2 Nx=1 $ one eighth of each sink
xrmastersink sink_master_degen gnd gnd rsil w=2u l=13u $ 50 ohm
xqshelpersink helper_supply sink_feed sink_base gnd npn13G2 Nx=1 $ base current of 17 emitters
xrhelpersink sink_base gnd gnd rppd w=1u l=19u $ 5 kohm, 180 uA

* keeper master
* The copy has 158 of the 160 tap units that 50 x I(in) per pad needs. The keepers run at a
* higher Vce than their master and heat more, and the trim puts them back on the tails.
xmkeeperfeed keeper_feed ibkeep vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=158 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ five times I(in)
xmcascodekeeper keeper_feed cascode keeper_master gnd sg13_hv_nmos w=10u l=0.5u ng=1 m=40 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ wide, master near keeper Vce
xcholdkeeper keeper_feed gnd cap_cmim w=45u l=45u $ 3 pF dominant pole
xqsmasterkeeper keeper_master keeper_master_base keeper_master_degen gnd npn13G2 Nx=1 $ one tenth of each keeper
xrmasterkeeper keeper_master_degen gnd gnd rsil w=2u l=13u $ 50 ohm
xqshelperkeeper helper_supply keeper_feed keeper_drive gnd npn13G2 Nx=1 $ base current of 21 emitters
xrhelperkeeper keeper_drive gnd gnd rppd w=1u l=19u $ 5 kohm, 180 uA
xmmasterswitchkeeper keeper_drive vdd keeper_master_base gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit, same drop as the keepers
xmkeeperswitch keeper_drive idle keeper_base gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=20 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twenty units
xmkeeperoff keeper_base run gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drains the keeper base
.ends output_stage
