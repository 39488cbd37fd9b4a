.subckt smitx_lane d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ ckip ckin ckqp ckqn iref on tx_on
+ mod0 mod1 mod2 mod3 mod4 mod5 mod6 mod7 mod8 mod9
+ sink0 sink1 sink2 sink3 sink4 sink5 sink6 sink7 sink8 sink9
+ pre0 pre1 pre2 post0 post1 post2 post3 sel0 sel1 swap cmpclk cmpout
+ padp padn clk_ser clk_word vdd vddl gnd

* launch flip-flops
xlaunch0 s0 clk_ser d0 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch1 s1 clk_ser d1 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch2 s2 clk_ser d2 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch3 s3 clk_ser d3 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch4 s4 clk_ser d4 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch5 s5 clk_ser d5 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch6 s6 clk_ser d6 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch7 s7 clk_ser d7 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch8 s8 clk_ser d8 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch9 s9 clk_ser d9 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch10 s10 clk_ser d10 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch11 s11 clk_ser d11 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch12 s12 clk_ser d12 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch13 s13 clk_ser d13 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch14 s14 clk_ser d14 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch15 s15 clk_ser d15 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch16 s16 clk_ser d16 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch17 s17 clk_ser d17 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch18 s18 clk_ser d18 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch19 s19 clk_ser d19 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch20 s20 clk_ser d20 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch21 s21 clk_ser d21 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch22 s22 clk_ser d22 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch23 s23 clk_ser d23 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch24 s24 clk_ser d24 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch25 s25 clk_ser d25 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch26 s26 clk_ser d26 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch27 s27 clk_ser d27 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch28 s28 clk_ser d28 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch29 s29 clk_ser d29 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch30 s30 clk_ser d30 vddl vddl gnd sg13g2_dfrbpq_1
xlaunch31 s31 clk_ser d31 vddl vddl gnd sg13g2_dfrbpq_1

xanalog s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ ckip ckin ckqp ckqn iref on tx_on
+ mod0 mod1 mod2 mod3 mod4 mod5 mod6 mod7 mod8 mod9
+ sink0 sink1 sink2 sink3 sink4 sink5 sink6 sink7 sink8 sink9
+ pre0 pre1 pre2 post0 post1 post2 post3 sel0 sel1 swap cmpclk cmpout
+ padp padn clk_ser clk_word vdd vddl gnd smitx_analog
.ends smitx_lane

* the lane without its launch flip-flops, which are logic; benches may drive s0 to s31 directly
.subckt smitx_analog s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ ckip ckin ckqp ckqn iref on tx_on
+ mod0 mod1 mod2 mod3 mod4 mod5 mod6 mod7 mod8 mod9
+ sink0 sink1 sink2 sink3 sink4 sink5 sink6 sink7 sink8 sink9
+ pre0 pre1 pre2 post0 post1 post2 post3 sel0 sel1 swap cmpclk cmpout
+ padp padn clk_ser clk_word vdd vddl gnd

xserial s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 clk_ser clk625 d1ip d1in d1qp d1qn bip bin bqp bqn
+ prep pren mainp mainn postp postn vtail vdd vddl gnd serialiser
xclocks ckip ckin ckqp ckqn bip bin bqp bqn d1ip d1in d1qp d1qn clk625 clk_ser clk_word vtail vdd vddl gnd
+ clock_tree
xdriver prep pren mainp mainn postp postn iref on tx_on
+ mod0 mod1 mod2 mod3 mod4 mod5 mod6 mod7 mod8 mod9
+ sink0 sink1 sink2 sink3 sink4 sink5 sink6 sink7 sink8 sink9
+ pre0 pre1 pre2 post0 post1 post2 post3 sel0 sel1 swap cmpclk cmpout padp padn vtail vdd vddl gnd driver
.ends smitx_analog
