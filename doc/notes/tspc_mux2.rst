tspc_mux2 hold time and the internal clock delay
================================================

The first version of the cell clocked both flip-flops and the b latch from clk
after two inverters inside the cell, while the output selector ran on clk and
its first inversion. The setup and hold sweep of the unit bench gave a hold
time of 125 ps at the clk pin at the typical corner. Rank 1 outputs can change
100 ps after the rank 2 rising edge, so a rank 2 cell would have taken the next
bit.

The delayed clock was there so that each flip-flop output moves only after the
selector has closed the path it feeds. Without that order the old bit of a
shows on y for a moment after the rising edge. The two inverters put the
sampling instant about 105 ps after the clk edge, and the hold time grew by the
same amount.

The flip-flops now run on clk itself, and the delay sits on the data side
instead, with two inverters after qb on a and four on b. At the typical corner
a_q still moves at least 74 ps after the a path has closed, and b_q at least
60 ps after the latch has closed. The hold time is now 20 ps at the typical
corner, 30 ps at the slow corner and 15 ps at the fast corner.
