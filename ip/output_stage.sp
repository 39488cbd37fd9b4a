.subckt output_stage prep pren mainp mainn postp postn ibpre ibmain ibpost ibsink ibkeep
+ tx_on padp padn vdd gnd

* terminations
xrtermp vdd padp gnd rsil w=10u l=64.56u
xrtermn vdd padn gnd rsil w=10u l=64.56u
cwirep padp gnd 15f
cwiren padn gnd 15f

* output pairs, pre and post inverted
xrmainp mainp mainp_base gnd rsil w=4u l=4.5u
xrmainn mainn mainn_base gnd rsil w=4u l=4.5u
xrprep prep prep_base gnd rsil w=4u l=4.5u
xrpren pren pren_base gnd rsil w=4u l=4.5u
xrpostp postp postp_base gnd rsil w=4u l=4.5u
xrpostn postn postn_base gnd rsil w=4u l=4.5u
xqmainp padn mainp_base main_emitter gnd npn13G2 Nx=8
xqmainn padp mainn_base main_emitter gnd npn13G2 Nx=8
xqprep padp prep_base pre_emitter gnd npn13G2 Nx=2
xqpren padn pren_base pre_emitter gnd npn13G2 Nx=2
xqpostp padp postp_base post_emitter gnd npn13G2 Nx=4
xqpostn padn postn_base post_emitter gnd npn13G2 Nx=4
cwiremain main_emitter gnd 10f
xrbleedmain main_emitter gnd gnd rppd w=0.5u l=350u
xrbleedpre pre_emitter gnd gnd rppd w=0.5u l=350u
xrbleedpost post_emitter gnd gnd rppd w=0.5u l=350u
cwirepre pre_emitter gnd 5f
cwirepost post_emitter gnd 5f

* tails
xqstmain1 main_emitter main_tail_base main_degen1 gnd npn13G2 Nx=10
xqstmain2 main_emitter main_tail_base main_degen2 gnd npn13G2 Nx=10
xrtmain1 main_degen1 gnd gnd rsil w=2u l=13u m=10
xrtmain2 main_degen2 gnd gnd rsil w=2u l=13u m=10
xqstpost post_emitter post_tail_base post_degen gnd npn13G2 Nx=10
xrtpost post_degen gnd gnd rsil w=2u l=13u m=10
xqstpre pre_emitter pre_tail_base pre_degen gnd npn13G2 Nx=5
xrtpre pre_degen gnd gnd rsil w=2u l=13u m=5

* pad sinks and keepers under one cascode per pad
xqscasp padp cascode sink_top_p gnd npn13G2 Nx=7
xqscasn padn cascode sink_top_n gnd npn13G2 Nx=7
xqssinkp sink_top_p sink_base sink_degen_p gnd npn13G2 Nx=8
xqssinkn sink_top_n sink_base sink_degen_n gnd npn13G2 Nx=8
xrssinkp sink_degen_p gnd gnd rsil w=2u l=13u m=8
xrssinkn sink_degen_n gnd gnd rsil w=2u l=13u m=8
xqskeepp sink_top_p keep_base keep_degen_p gnd npn13G2 Nx=10
xqskeepn sink_top_n keep_base keep_degen_n gnd npn13G2 Nx=10
xrskeepp keep_degen_p gnd gnd rsil w=2u l=13u m=10
xrskeepn keep_degen_n gnd gnd rsil w=2u l=13u m=10

* cascode bias and helper supply, one vbe below vdd
xqsbias vdd vdd cascode gnd npn13G2 Nx=10
xrbias cascode gnd gnd rppd w=0.5u l=170u
xqssupply vdd vdd helper_supply gnd npn13G2 Nx=10

* tx_on to vdd levels
xmshiftn shift tx_on gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmshiftp shift tx_on vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrunn run shift gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrunp run shift vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmidlen idle run gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmidlep idle run vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* main input copy
xqsmaininput ibmain ibmain main_input_degen gnd npn13G2 Nx=1
xrmaininput main_input_degen gnd gnd rppd w=2u l=2.8u
xqsmaincopy main_copy_low ibmain main_copy_degen gnd npn13G2 Nx=1
xrmaincopy main_copy_degen gnd gnd rppd w=2u l=2.8u
xqsmaincopycasc main_copy cascode main_copy_low gnd npn13G2 Nx=1
xmmainup main_copy main_copy vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmmainfeed main_feed main_copy vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=20 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* main master
xqscmain main_feed cascode main_master gnd npn13G2 Nx=1
xcmainhold main_feed gnd cap_cmim w=45u l=45u
xqsmmain main_master main_master_base main_master_degen gnd npn13G2 Nx=1
xrmmain main_master_degen gnd gnd rsil w=2u l=13u
xqshmain helper_supply main_feed main_drive gnd npn13G2 Nx=1
xrhmain main_drive gnd gnd rppd w=1u l=19u
xmsmmain main_drive vdd main_master_base gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmstmain main_drive run main_tail_base gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=20 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmoffmain main_tail_base idle gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* post input copy
xqspostinput ibpost ibpost post_input_degen gnd npn13G2 Nx=1
xrpostinput post_input_degen gnd gnd rppd w=2u l=6.6u
xqspostcopy post_copy_low ibpost post_copy_degen gnd npn13G2 Nx=1
xrpostcopy post_copy_degen gnd gnd rppd w=2u l=6.6u
xqspostcopycasc post_copy cascode post_copy_low gnd npn13G2 Nx=1
xmpostup post_copy post_copy vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpostfeed post_feed post_copy vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=20 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* post master
xqscpost post_feed cascode post_master gnd npn13G2 Nx=1
xcposthold post_feed gnd cap_cmim w=45u l=45u
xqsmpost post_master post_master_base post_master_degen gnd npn13G2 Nx=1
xrmpost post_master_degen gnd gnd rsil w=2u l=13u
xqshpost helper_supply post_feed post_drive gnd npn13G2 Nx=1
xrhpost post_drive gnd gnd rppd w=1u l=19u
xmsmpost post_drive vdd post_master_base gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmstpost post_drive run post_tail_base gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmoffpost post_tail_base idle gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pre input copy
xqspreinput ibpre ibpre pre_input_degen gnd npn13G2 Nx=1
xrpreinput pre_input_degen gnd gnd rppd w=2u l=14.3u
xqsprecopy pre_copy_low ibpre pre_copy_degen gnd npn13G2 Nx=1
xrprecopy pre_copy_degen gnd gnd rppd w=2u l=14.3u
xqsprecopycasc pre_copy cascode pre_copy_low gnd npn13G2 Nx=1
xmpreup pre_copy pre_copy vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmprefeed pre_feed pre_copy vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=20 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* pre master
xqscpre pre_feed cascode pre_master gnd npn13G2 Nx=1
xcprehold pre_feed gnd cap_cmim w=45u l=45u
xqsmpre pre_master pre_master_base pre_master_degen gnd npn13G2 Nx=1
xrmpre pre_master_degen gnd gnd rsil w=2u l=13u
xqshpre helper_supply pre_feed pre_drive gnd npn13G2 Nx=1
xrhpre pre_drive gnd gnd rppd w=1u l=19u
xmsmpre pre_drive vdd pre_master_base gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmstpre pre_drive run pre_tail_base gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmoffpre pre_tail_base idle gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sink master
xmsinkin ibsink ibsink vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmsinkfeed sink_feed ibsink vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=25 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xqscsink sink_feed cascode sink_master gnd npn13G2 Nx=1
xcsinkhold sink_feed gnd cap_cmim w=45u l=45u
xqsmsink sink_master sink_base sink_master_degen gnd npn13G2 Nx=1
xrmsink sink_master_degen gnd gnd rsil w=2u l=13u
xqshsink helper_supply sink_feed sink_base gnd npn13G2 Nx=1
xrhsink sink_base gnd gnd rppd w=1u l=19u

* keeper master
xmkeepfeed keep_feed ibkeep vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=160 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqsckeep keep_feed cascode keep_master gnd npn13G2 Nx=1
xckeephold keep_feed gnd cap_cmim w=45u l=45u
xqsmkeep keep_master keep_master_base keep_master_degen gnd npn13G2 Nx=1
xrmkeep keep_master_degen gnd gnd rsil w=2u l=13u
xqshkeep helper_supply keep_feed keep_drive gnd npn13G2 Nx=1
xrhkeep keep_drive gnd gnd rppd w=1u l=19u
xmsmkeep keep_drive vdd keep_master_base gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmstkeep keep_drive idle keep_base gnd sg13_hv_nmos w=2u l=0.5u ng=1 m=20 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmoffkeep keep_base run gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends output_stage
