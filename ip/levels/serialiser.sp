.subckt serialiser s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 clk_ser clk625 d1ip d1in d1qp d1qn ckip ckin ckqp ckqn
+ prep pren mainp mainn postp postn bias vdd vddl gnd

* rank 1, 312.5 MHz
xrank1_0 s0 s1 clk_ser r1_0 vddl gnd tspc_mux2
xrank1_1 s2 s3 clk_ser r1_1 vddl gnd tspc_mux2
xrank1_2 s4 s5 clk_ser r1_2 vddl gnd tspc_mux2
xrank1_3 s6 s7 clk_ser r1_3 vddl gnd tspc_mux2
xrank1_4 s8 s9 clk_ser r1_4 vddl gnd tspc_mux2
xrank1_5 s10 s11 clk_ser r1_5 vddl gnd tspc_mux2
xrank1_6 s12 s13 clk_ser r1_6 vddl gnd tspc_mux2
xrank1_7 s14 s15 clk_ser r1_7 vddl gnd tspc_mux2
xrank1_8 s16 s17 clk_ser r1_8 vddl gnd tspc_mux2
xrank1_9 s18 s19 clk_ser r1_9 vddl gnd tspc_mux2
xrank1_10 s20 s21 clk_ser r1_10 vddl gnd tspc_mux2
xrank1_11 s22 s23 clk_ser r1_11 vddl gnd tspc_mux2
xrank1_12 s24 s25 clk_ser r1_12 vddl gnd tspc_mux2
xrank1_13 s26 s27 clk_ser r1_13 vddl gnd tspc_mux2
xrank1_14 s28 s29 clk_ser r1_14 vddl gnd tspc_mux2
xrank1_15 s30 s31 clk_ser r1_15 vddl gnd tspc_mux2

* rank 2, 625 MHz
xrank2_0 r1_0 r1_1 clk625 r2_0 vddl gnd tspc_mux2
xrank2_1 r1_2 r1_3 clk625 r2_1 vddl gnd tspc_mux2
xrank2_2 r1_4 r1_5 clk625 r2_2 vddl gnd tspc_mux2
xrank2_3 r1_6 r1_7 clk625 r2_3 vddl gnd tspc_mux2
xrank2_4 r1_8 r1_9 clk625 r2_4 vddl gnd tspc_mux2
xrank2_5 r1_10 r1_11 clk625 r2_5 vddl gnd tspc_mux2
xrank2_6 r1_12 r1_13 clk625 r2_6 vddl gnd tspc_mux2
xrank2_7 r1_14 r1_15 clk625 r2_7 vddl gnd tspc_mux2

* into cml
xshift0 r2_0 c0p c0n bias vdd vddl gnd cmos_to_cml
xshift1 r2_1 c1p c1n bias vdd vddl gnd cmos_to_cml
xshift2 r2_2 c2p c2n bias vdd vddl gnd cmos_to_cml
xshift3 r2_3 c3p c3n bias vdd vddl gnd cmos_to_cml
xshift4 r2_4 c4p c4n bias vdd vddl gnd cmos_to_cml
xshift5 r2_5 c5p c5n bias vdd vddl gnd cmos_to_cml
xshift6 r2_6 c6p c6n bias vdd vddl gnd cmos_to_cml
xshift7 r2_7 c7p c7n bias vdd vddl gnd cmos_to_cml

* 8:4 on the 1.25 GHz quadrature
xmux2_0 c0p c0n c1p c1n d1ip d1in m0p m0n bias vdd gnd cml_mux2
xmux2_1 c2p c2n c3p c3n d1ip d1in m1p m1n bias vdd gnd cml_mux2
xmux2_2 c4p c4n c5p c5n d1qp d1qn m2p m2n bias vdd gnd cml_mux2
xmux2_3 c6p c6n c7p c7n d1qp d1qn m3p m3n bias vdd gnd cml_mux2

* retimers, each on the edge that opens slot k + 2
xretime0 m0p m0n ckin ckip q0p q0n bias vdd gnd cml_dff
xretime1 m1p m1n ckqn ckqp q1p q1n bias vdd gnd cml_dff
xretime2 m2p m2n ckip ckin q2p q2n bias vdd gnd cml_dff
xretime3 m3p m3n ckqp ckqn q3p q3n bias vdd gnd cml_dff

* taps one ui apart
xmux4pre q1p q1n q2p q2n q3p q3n q0p q0n ckip ckin ckqp ckqn prep pren bias vdd gnd cml_mux4
xmux4main q0p q0n q1p q1n q2p q2n q3p q3n ckip ckin ckqp ckqn mainp mainn bias vdd gnd cml_mux4
xmux4post q3p q3n q0p q0n q1p q1n q2p q2n ckip ckin ckqp ckqn postp postn bias vdd gnd cml_mux4
.ends serialiser
