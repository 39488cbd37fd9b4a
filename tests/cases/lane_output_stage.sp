* a reduced output stage: base resistors on main, two main tails, one pre and one post tail,
* a bleed on the main emitter and a sink whose emitter also has a resistor to gnd
.subckt output_stage prep pren mainp mainn postp postn ibpre ibmain ibpost ibsink ibkeep
+ tx_on padp padn vdd gnd
xrterminationp vdd padp gnd rsil w=10u l=64.56u $ termination
xrterminationn vdd padn gnd rsil w=10u l=64.56u $ termination
xrmainp mainp mainp_base gnd rsil w=4u l=4.5u $ 10 ohm
xrmainn mainn mainn_base gnd rsil w=4u l=4.5u $ 10 ohm
xqmainp padn mainp_base main_emitter gnd npn13G2 Nx=8
xqmainn padp mainn_base main_emitter gnd npn13G2 Nx=8
xqprep padp prep pre_emitter gnd npn13G2 Nx=2
xqpren padn pren pre_emitter gnd npn13G2 Nx=2
xqpostp padp postp post_emitter gnd npn13G2 Nx=4
xqpostn padn postn post_emitter gnd npn13G2 Nx=4
xrbleed main_emitter gnd gnd rppd w=0.5u l=350u
xqtailmain1 main_emitter tail_base main_degen1 gnd npn13G2 Nx=10
xqtailmain2 main_emitter tail_base main_degen2 gnd npn13G2 Nx=10
xrtailmain1 main_degen1 gnd gnd rsil w=2u l=13u m=10
xrtailmain2 gnd main_degen2 gnd rsil w=2u l=13u m=10
xqtailpre pre_emitter pre_base pre_degen gnd npn13G2 Nx=5
xrtailpre pre_degen gnd gnd rsil w=2u l=13u m=5
xqtailpost post_emitter post_base post_degen gnd npn13G2 Nx=10
xrtailpost post_degen gnd gnd rsil w=2u l=13u m=10
xqsink padp sink_base sink_degen gnd npn13G2 Nx=8
xrsink sink_degen gnd gnd rsil w=2u l=13u m=8
cwire main_emitter gnd 10f
.ends output_stage
