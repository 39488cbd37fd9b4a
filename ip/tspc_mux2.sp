.subckt tspc_mux2 a b clk y vddl gnd
* clock inverters
xclkb_n clkb clk gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the selector and the latch clock
xclkb_p clkb clk vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice n for even edges
xclk_latch_n clk_latch clkb gnd gnd sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; two small latch gates
xclk_latch_p clk_latch clkb vddl vddl sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; twice n for even edges
cwire_clkb clkb gnd 1f ; wire estimate
cwire_clk_latch clk_latch gnd 1f ; wire estimate

* a flip-flop
xa_in_p a_stack1 a vddl vddl sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; light load on the driving rank
xa_in_clk a_x clk a_stack1 vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small clock load, x has half a period
xa_in_n a_x a gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light load on the driving rank
xa_pre a_y clk vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; precharge has the whole low phase
xa_eval_x a_y a_x a_stack2 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fast discharge keeps the qb dip short
xa_eval_clk a_stack2 clk gnd gnd sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; fast discharge, less clock load
xa_out_p a_qb a_y vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; restores qb after the dip
xa_out_clk a_qb clk a_stack3 gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; weaker than the y discharge
xa_out_n a_stack3 a_y gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; weaker than the y discharge

* a delay, so a_q moves after the a path of the selector is off
xa_delay_n a_delay a_qb gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; light load on qb
xa_delay_p a_delay a_qb vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light load on qb
xa_q_n a_q a_delay gnd gnd sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; drives the selector gates
xa_q_p a_q a_delay vddl vddl sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u ; drives the selector gates

* b flip-flop
xb_in_p b_stack1 b vddl vddl sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; light load on the driving rank
xb_in_clk b_x clk b_stack1 vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small clock load, x has half a period
xb_in_n b_x b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light load on the driving rank
xb_pre b_y clk vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; precharge has the whole low phase
xb_eval_x b_y b_x b_stack2 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fast discharge keeps the qb dip short
xb_eval_clk b_stack2 clk gnd gnd sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; fast discharge, less clock load
xb_out_p b_qb b_y vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; restores qb after the dip
xb_out_clk b_qb clk b_stack3 gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; weaker than the y discharge
xb_out_n b_stack3 b_y gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; weaker than the y discharge

* b delay, so b_q moves after the latch has closed
xb_delay1_n b_delay1 b_qb gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, delay only
xb_delay1_p b_delay1 b_qb vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, delay only
xb_delay2_n b_delay2 b_delay1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, delay only
xb_delay2_p b_delay2 b_delay1 vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, delay only
xb_delay3_n b_delay3 b_delay2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, delay only
xb_delay3_p b_delay3 b_delay2 vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, delay only
xb_q_n b_q b_delay3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; one small latch input
xb_q_p b_q b_delay3 vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one small latch input

* b latch, open while clk is low
xlatch_in_p latch_stack1 b_q vddl vddl sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; as the flip-flop input
xlatch_in_clk latch_x clk_latch latch_stack1 vddl sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; as the flip-flop input
xlatch_in_n latch_x b_q gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the flip-flop input
xlatch_out_p latch_stack2 latch_x vddl vddl sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; charges the selector gates
xlatch_out_clk b_held clk_latch latch_stack2 vddl sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; charges the selector gates
xlatch_out_n b_held latch_x gnd gnd sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; discharges the selector gates

* selector, a while clk is low and b while clk is high
* clocked devices sit next to y, so data moving behind a closed path never reaches y
xselect_a_up select_a_up a_q vddl vddl sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; drives y and its wire
xselect_a_up_clk y clk select_a_up vddl sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; drives y and its wire
xselect_a_down_clk y clkb select_a_down gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; half the p width for even edges
xselect_a_down select_a_down a_q gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; half the p width for even edges
xselect_b_up select_b_up b_held vddl vddl sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; drives y and its wire
xselect_b_up_clk y clkb select_b_up vddl sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; drives y and its wire
xselect_b_down_clk y clk select_b_down gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; half the p width for even edges
xselect_b_down select_b_down b_held gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; half the p width for even edges
cwire_y y gnd 10f ; wire estimate to the next input
.ends tspc_mux2
