.subckt clock_tree ckip ckin ckqp ckqn bip bin bqp bqn d1ip d1in d1qp d1qn clk625 clk_ser clk_word
+ bias vdd vddl gnd
xbuffer ckip ckin ckqp ckqn bip bin bqp bqn bias vdd gnd clock_buffer
xdivide bip bin d1ip d1in d1qp d1qn bias vdd gnd cml_divider

* the cmos streams change 450 to 880 ps after the oq rising edge over the corners, so
* oq centres that spread between the oi and oq falling edges at which the 8:4 stage samples
xconvert d1qp d1qn clk1g25 vdd vddl gnd cml_to_cmos
xdiv625 clk1g25 clk625 clk625b vddl gnd tspc_divider
xdivser clk625 clk_ser clk_serb vddl gnd tspc_divider
xdivword clk_ser clk_word clk_wordb vddl gnd tspc_divider
.ends clock_tree
