.subckt driver prep pren mainp mainn postp postn iref on tx_on
+ mod0 mod1 mod2 mod3 mod4 mod5 mod6 mod7 mod8 mod9
+ sink0 sink1 sink2 sink3 sink4 sink5 sink6 sink7 sink8 sink9
+ pre0 pre1 pre2 post0 post1 post2 post3 sel0 sel1 swap cmpclk cmpout padp padn vtail vdd vddl gnd

* output
xdrivepre prep pren prefp prefn vtail vdd gnd predriver
xdrivemain mainp mainn mainfp mainfn vtail vdd gnd predriver
xdrivepost postp postn postfp postfn vtail vdd gnd predriver
xout prefp prefn mainfp mainfn postfp postfn ibpre ibmain ibpost ibsink ibkeep tx_on padp padn vdd gnd
+ output_stage
xpadp padp vdd gnd pad
xpadn padn vdd gnd pad

* bias and codes
xbias iref on vtail idacm idacb vdd gnd bias
xdacmod mod0 mod1 mod2 mod3 mod4 mod5 mod6 mod7 mod8 mod9 idacm ibkeep vdd vddl gnd current_dac
xsplit ibkeep pre0 pre1 pre2 post0 post1 post2 post3 ibpre ibmain ibpost vdd vddl gnd tap_bias
xdacsink sink0 sink1 sink2 sink3 sink4 sink5 sink6 sink7 sink8 sink9 idacb ibsink vdd vddl gnd current_dac

* sensing
xbandgap vbg vdd gnd bandgap
xref vbg vdd vcm thrcm thrpk bleed vdd gnd reference
xpeakp padp peakp bleed vdd gnd peak_detector
xpeakn padn peakn bleed vdd gnd peak_detector
xcommon padp padn vcm bleed vdd gnd cm_detector
xselect peakp peakn vcm thrpk thrcm sel0 sel1 swap cmpp cmpn vdd vddl gnd sense_select
xcompare cmpp cmpn cmpclk cmpout vddl gnd comparator
.ends driver
