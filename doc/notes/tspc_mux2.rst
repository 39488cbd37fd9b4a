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

Overstress in the b latch
-------------------------

The largest voltage across an lv device of the cell is between b_held and latch_x: 1.46 V at the
typical corner and 1.54 V at the fast corner in the unit bench's transient. At the fast corner
b_held floats at 1.39 V, 0.13 V above vddl, through the hold phase of the latch, rises to 1.44 V
as clk falls, and latch_x sits at -0.1 V at the same time. Moving the clocked pMOS of both latch
stages to the vddl side, so that clk_latch no longer couples straight into latch_x and b_held,
made it worse (1.56 V between b_held and latch_stack2 at the fast corner) and was not kept, so
the kick on the floating b_held does not come mainly from clk_latch. The cell is unchanged.
