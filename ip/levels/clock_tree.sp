.subckt clock_tree ckip ckin ckqp ckqn bip bin bqp bqn d1ip d1in d1qp d1qn clk625 clk_ser clk_word
+ bias vdd vddl gnd
xbuffer ckip ckin ckqp ckqn bip bin bqp bqn bias vdd gnd clock_buffer
xdivide bip bin d1ip d1in d1qp d1qn bias vdd gnd cml_divider

* inverted oi places the cmos stream changes midway between the 8:4 sampling edges
xconvert d1in d1ip clk1g25 vdd vddl gnd cml_to_cmos
xdiv625 clk1g25 clk625 clk625b vddl gnd tspc_divider
xdivser clk625 clk_ser clk_serb vddl gnd tspc_divider
xdivword clk_ser clk_word clk_wordb vddl gnd tspc_divider
.ends clock_tree
