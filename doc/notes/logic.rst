Logic: serialiser, calibration sequencer and registers
======================================================

The logic is one synthesisable SystemVerilog top, ``smitx_logic`` in ``rtl/smitx_logic.sv``. On
clk_word (156.25 MHz) it holds the register block, the bring-up sequencer, the calibration
searches, tracking of the pad common mode and the data source. On clk_ser (312.5 MHz) it holds
the 64:32 serialiser. Both clocks come from the divider chain with rising edges together, and
every path between them is timed as one synchronous family.

.. list-table::
   :header-rows: 1

   * - Module
     - File
     - Function
   * - smitx_logic
     - rtl/smitx_logic.sv
     - top: registers, sequencer, check, tracking, data source, outputs
   * - calibration
     - rtl/calibration.sv
     - the two swapped-pair searches, also replayed by the cal bench
   * - follow
     - rtl/follow.sv
     - modulation code that follows a sink step at 4/9 of a code, remainder carried
   * - serialiser
     - rtl/serialiser.sv
     - 64:32 on clk_ser through the serial map
   * - serial_map
     - rtl/serial_map.sv
     - the one serial map, also read by the lane bench
   * - prbs7_word
     - rtl/prbs7_word.sv
     - 64 PRBS7 bits a word clock
   * - synchroniser
     - rtl/synchroniser.sv
     - two flip-flops on the comparator output

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - clk_word, clk_ser, rst_n
     - in
     - word and serial clocks, asynchronous reset asserted low
   * - tx_word[63:0]
     - in
     - data word, bit 0 sent first
   * - burst_en
     - in
     - burst idle request, registered once into tx_on
   * - cmp_out
     - in
     - comparator output, read through two flip-flops
   * - reg_address[2:0], reg_write, reg_write_data[31:0]
     - in
     - register write on clk_word
   * - reg_read_data[31:0]
     - out
     - register read, combinational from reg_address
   * - ser_data[31:0]
     - out
     - half-words to the launch flip-flops, mapped by ``serial_map``
   * - modulation[9:0], bias[9:0]
     - out
     - codes of the modulation and bias DACs
   * - ffe_pre[2:0], ffe_post[3:0]
     - out
     - FFE units to tap_bias
   * - tx_on
     - out
     - tail gate, low in burst idle and while the lane is disabled
   * - select[1:0], swap, cmp_clk
     - out
     - sense selection (0 peak, 2 common mode), swap, comparator clock

Every output is a flip-flop except reg_read_data.

Serialiser
----------

A word toggle flip-flop on clk_word marks each new word. The clk_ser edge that falls between two
clk_word edges sees the toggle change, sends the lower half-word and keeps the upper half. The
next clk_ser edge, which coincides with the next clk_word edge, sends the kept upper half. Bits
leave in the order 0 to 63. The map from serial position to ser_data bit is wired in a generate
loop from ``serial_map::ser_bit``.

The word is the square pattern (32 ones, then 32 zeros) while the lane is trained, PRBS7 when
the control register selects it, and tx_word otherwise. The PRBS7 generator is the Fibonacci
register x^7 + x^6 + 1 with seed 0x7F, 64 steps a word clock, the same sequence as
``smitx.prbs.prbs7``.

Calibration searches
--------------------

Each search is a 10-bit successive approximation run twice, without and with the swap, and the
code is the mean of the two results rounded up. The comparator reads detector over threshold
unless swapped, so the module inverts the decision when the swap is set. The swing search runs
first on the modulation code with the bias code held at its register value. The common-mode
search then runs on the bias code.

During the common-mode search and in tracking, the modulation code follows each bias step at
4/3 of it in current, 4/9 of a code since the modulation DAC step is three times the bias DAC
step. The ninths left over are carried from step to step. Tail and sink are both affine in 1/R
(tail = 8 mA + 0.4 V/R, sink = 0.3 V/R - 4 mA), so the trained tail names the bias code of the
same termination, 9/4 of the modulation code less 1280. The following is taken from that code,
so a search that lands where the plan's relation puts it leaves the trained modulation code
unchanged. A search whose followed code ends more than 8 codes from the trained one runs once
more, from the bias code that keeps the trained code under the plan's 3/2 ratio of the two
common-mode slopes.

A pair in which either result is 0 or 1023 ends the search with the failure flag. The module
then stops, and the sequencer puts the safe codes out.

Bring-up sequence
-----------------

Writing the calibrate bit with enable set starts the sequence from any state.

.. list-table::
   :header-rows: 1

   * - State
     - Code
     - Action
     - Wait
     - Leaves on
   * - IDLE
     - 0
     - register codes out
     - none
     - calibrate
   * - SETTLE
     - 1
     - register codes out, square pattern, pre and post at zero
     - settle (16)
     - end of the wait
   * - SWING
     - 2
     - swing search
     - settle (16)
     - second search done, or failure
   * - COMMON
     - 3
     - common-mode search, modulation following
     - step (1000)
     - second search done, or failure
   * - CHECK
     - 4
     - four decisions, below
     - settle, then step
     - all as expected, or failure
   * - LOCKED
     - 5
     - locked codes, FFE restored, tracking when enabled
     - step (1000)
     - calibrate, enable low, or failure
   * - FAILED
     - 6
     - register codes out as the safe codes
     - none
     - calibrate or enable low

The check takes one decision at each side of both trained pairs. With u and w the unswapped and
swapped results of a search and K = 8 codes, it asks for above at u + s + K unswapped and below
at w + s - K swapped, s being the locked modulation code less the trained one. For the common
mode it asks for below at u + K unswapped and above at w - K swapped. A comparator that has
stuck or a pad that has changed since the search fails it.

Each state has a time-out. A timer counts word clocks from the entry to SETTLE, SWING, COMMON
and CHECK, and from the start of each tracking update in LOCKED. When it reaches the limit field
of the timeouts register (units of 1024 word clocks, 32 after reset, 210 us), the sequencer fails
with cause 8 plus the state's code. At the reset values the swing search takes about 460 word
clocks, the common-mode search about 20,100 and the whole bring-up about 22,600 (145 us), or
about 42,700 when the common-mode search runs twice.

Tracking
--------

With the track bit set, the locked state keeps the two crossings of the common-mode pair and
moves each by one code per update: one decision at the unswapped crossing u without the swap,
one at the swapped crossing w with the swap, each after a full step wait. The bias code goes to
the mean of the two, the modulation code follows it, and the codes are held for one more step
wait before the next update. A comparator offset therefore never reaches the tracked code,
though the bias code moves to u and w during the decisions, by the offset in codes. An update
that takes a crossing to 0 or 1023 fails with cause 4.

Burst mode
----------

tx_on is one flip-flop on clk_word whose input is enable and not (burst mode and burst_en). In
burst idle the sequencer and its timer stop, a decision under way is dropped, and the locked codes
are held. After the wake the interrupted update starts again with a full wait.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
   * - 0
     - control
     - 0 enable, 1 calibrate (reads 0), 2 burst mode, 3 PRBS7 source, 4 track
     - 0
   * - 1
     - ffe
     - 2:0 pre units, 7:4 post units
     - pre 1, post 10
   * - 2
     - modulation
     - 9:0 code (write: safe and override value; read: code in use), 16 override
     - 712
   * - 3
     - bias
     - 9:0 code (write: initial, safe and override value; read: code in use), 16 override
     - 323
   * - 4
     - status (read only)
     - 3:0 state, 4 locked, 5 calibration failure, 11:8 cause, 12 tx_on, 15:13 searches that
       ended at a DAC end
     - 0
   * - 5
     - timeouts
     - 7:0 settle and swing wait, 19:8 bias step wait (word clocks), 31:20 state limit (1024 word
       clocks)
     - 16, 1000, 32

The reset codes are the plan's codes at the typical corner. With override set the register's
code goes to its DAC whatever the sequencer does.

.. list-table::
   :header-rows: 1

   * - Cause
     - Meaning
   * - 0
     - none
   * - 1
     - swing search ended at a DAC end
   * - 2
     - common-mode search ended at a DAC end
   * - 3
     - check decision not as expected
   * - 4
     - tracking reached a DAC end
   * - 8 + state
     - time-out in that state

Logic bench
-----------

``benches/logic.py`` compiles the RTL with ``tb/logic_tb.sv`` in Icarus and runs each case as its
own simulation. The bench closes the loop around a plant. The near-end swing is a0 + a1 times the
modulation code (mVppd), and the pad common mode's settled level is c0 + c_mod times the
modulation code + c_bias times the bias code (V). A share 50/(R + 50) of a common-mode step
reaches the pad at once and the rest settles with the far end's pole, 10 nF (R + 50 ohm),
stepped once a word clock. The comparator compares swing/4 with 200 mV or the common mode with
vdd - 0.5 V, the swap inverts its inputs, and its offset is referred to the pads. A plant comes
in the model's form (corner, vdd, swing_mvppd, cm_v, cm_tau_ns, comparator_offset_mv). Until the
model gives them, ``smitx.logic.plant`` derives them from the plan's termination and DAC steps at
each corner's own temperature. ``smitx.logic.calibrate_on_plant`` runs the bring-up on a given
plant and returns the codes.

.. list-table::
   :header-rows: 1

   * - Case
     - Plant
     - Pass conditions
   * - calibrate at typ, slow, fast, cold, hot
     - the corner's plant, offset 0, +6, -6, +12, -12 mV
     - locked, no failure; square pattern and zero pre and post while training; every bias
       decision at least 1000 and every swing decision at least 16 word clocks after a code
       change; swing within 5% of 800 mVppd and common mode within 25 mV of vdd - 0.5 V after
       2000 word clocks; FFE restored
   * - swing_gain_slow
     - slow, swing gain 5% high
     - locked with swing and common mode in range, or failed with a cause and the safe codes
   * - track_typ
     - typ, offset 15 mV, termination rising 2% over 60,000 word clocks
     - still locked; at the end of a hold, swing in range, common mode within 25 mV and within
       5 mV, which a tracker walking to one raw trip point would miss by the offset
   * - open_pad, comparator_stuck_high, comparator_stuck_low
     - no swing at the detector; comparator at 1; comparator at 0
     - failed with cause 1 within one state limit, safe codes out and read back
   * - termination_out_of_range
     - slow corner at 80 ohm, where the sink would be negative
     - failed with cause 2 within one state limit, safe codes out and read back
   * - state_timeout
     - typ, state limit 4
     - failed with cause 11 between 4096 and 5120 word clocks
   * - burst_wake
     - typ, tracking on
     - tx_on falls on the edge after burst_en rises and rises on the edge after it falls; no
       comparator clock and no code change over 3000 word clocks of idle; tracking resumes;
       still locked
   * - serial_order
     - none
     - PRBS7 stream meets x(n) = x(n-7) xor x(n-6); a fixed tx_word leaves bit 0 first
   * - reset
     - none
     - outputs with an x or z bit two word clocks after reset, counted

The bench prints failures (failed checks over all cases), cases, reset_unknown_outputs and cpu_s.
A missing tool, a compile error, an unreadable line or a case without its end line is an error.
The whole bench takes about 20 CPU seconds.

Lint and synthesis
------------------

``make logic`` runs ``verilator --lint-only -Wall`` on the RTL, synthesises it with Yosys
(read_slang, ``synth -top smitx_logic``, about 3900 generic cells, 449 of them flip-flops), and runs
the bench.

Failures met
------------

Icarus reads no unpacked array parameter, so it can't compile ``rtl/serial_map.sv``. The bench
writes the same map as a packed parameter with the same ``ser_bit`` function, from the numbers
that ``smitx.prbs.serial_map`` reads out of the map, and compiles that copy in place of the
package. Verilator and Yosys read the map itself.

The first serialiser called ``ser_bit`` for every bit on every clk_ser edge, and Icarus ran about
2400 word clocks a second. Wired in a generate loop the map costs nothing at run time, and the
bench runs about 20,000 word clocks a second.

Before the first run, arithmetic on the plan's codes showed that a following referred to the bias
code held during the swing search (323 after reset) would move the modulation code by 4/9 of the
whole distance to the found bias code, 175 codes at the fast corner and past full scale. The
following is referred to the bias code that the trained tail gives under the plan's relation
instead.

With the swing gain 5% high at the slow corner, the swing search trained code 574, the relation
gave bias code 11, and the search found 78, so the following left the modulation code at 603, 29
codes above the trained one. The check failed the bring-up with cause 3. The second common-mode
search now starts from 121 (78 plus 3/2 of 29), ends at 122 with the modulation code back at 574,
and the case locks at 799 mVppd and -0.1 mV.

A far end with more coupling. The bias search waits 1000 word clocks a step (6.4 us), set for the
far end's pole of 10 nF (R + 50 ohm), about 1 us. The bring-up was run on each corner's own plant
with the time constant taken from a larger coupling capacitor and everything else unchanged
(``calibrate_on_plant``, runs of 2026-12-21 outside the bench). It locked at typ with 10 nF,
30 nF, 100 nF and 1 uF a side, at slow with 10 and 30 nF, and at fast with 10, 30 and 100 nF.
At slow, 100 nF failed with cause 3 and 1 uF with cause 2, each leaving the safe codes 712 and
323 (944.0 mVppd and 207.7 mV below the common-mode target on that plant), and at fast 1 uF
failed with cause 3. The waits were not changed, and the datasheet names the far end that they
are set for.
