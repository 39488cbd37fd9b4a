`timescale 1ns/1ps

module logic_tb;

  localparam real WORD_NS = 6.4;
  localparam int unsigned SETTLED_WORDS = 2000;

  logic        clk_word = 1'b0;
  logic        clk_ser = 1'b1;
  logic        rst_n = 1'b0;
  logic [63:0] tx_word = 64'h0123_4567_89ab_cdef;
  logic        burst_en = 1'b0;
  logic        cmp_out = 1'b0;
  logic [2:0]  reg_address = '0;
  logic        reg_write = 1'b0;
  logic [31:0] reg_write_data = '0;
  logic [31:0] reg_read_data;
  logic [31:0] ser_data;
  logic [9:0]  modulation;
  logic [9:0]  bias;
  logic [2:0]  ffe_pre;
  logic [3:0]  ffe_post;
  logic        tx_on;
  logic [1:0]  select;
  logic        swap;
  logic        cmp_clk;

  smitx_logic dut (.*);

  always #1.6 clk_ser = ~clk_ser;
  always #3.2 clk_word = ~clk_word;

  // plant
  real vdd, swing_offset, swing_gain, cm_base, cm_modulation, cm_bias, tau_ns, offset_mv, instant;
  real drift_swing_offset, drift_swing_gain, drift_cm_base, drift_cm_modulation, drift_cm_bias;
  real swing_now, target_now, slow_now, cm_now, share;
  integer stuck;
  longint unsigned words = 0;
  longint unsigned drift_start = 0;
  longint unsigned drift_words = 0;
  logic drifting = 1'b0;

  function automatic real blend(input real from, input real to);
    return from + (to - from) * share;
  endfunction

  function automatic void plant_levels();
    real a0, a1, c0, cm, cb;
    share = 0.0;
    if (drifting && drift_words > 0)
      share = (words >= drift_start + drift_words) ? 1.0 : real'(words - drift_start) / real'(drift_words);
    a0 = blend(swing_offset, drift_swing_offset);
    a1 = blend(swing_gain, drift_swing_gain);
    c0 = blend(cm_base, drift_cm_base);
    cm = blend(cm_modulation, drift_cm_modulation);
    cb = blend(cm_bias, drift_cm_bias);
    swing_now = a0 + a1 * real'(modulation);
    target_now = c0 + cm * real'(modulation) + cb * real'(bias);
  endfunction

  // the far end's coupling gives the pad common mode an instant part and a slow part
  always @(posedge clk_word) begin
    words <= words + 1;
    plant_levels();
    slow_now = slow_now + (target_now - slow_now) * (1.0 - $exp(-WORD_NS / tau_ns));
    cm_now = instant * target_now + (1.0 - instant) * slow_now;
  end

  // shortest wait between a code change and a decision, by kind of decision
  longint unsigned changed = 0;
  longint unsigned common_wait = 64'hffff_ffff;
  longint unsigned peak_wait = 64'hffff_ffff;
  logic [9:0] last_modulation = '0;
  logic [9:0] last_bias = '0;

  always @(posedge clk_word) begin
    last_modulation <= modulation;
    last_bias <= bias;
    if (modulation != last_modulation || bias != last_bias) changed <= words;
  end

  always @(posedge cmp_clk) begin
    if (select == 2'd2 && words - changed < common_wait) common_wait = words - changed;
    if (select != 2'd2 && words - changed < peak_wait) peak_wait = words - changed;
  end

  // comparator: the swap inverts its inputs, the offset stays
  always @(posedge cmp_clk) begin
    real difference;
    if (select == 2'd2) difference = (cm_now - (vdd - 0.5)) * 1000.0;
    else difference = swing_now / 4.0 - 200.0;
    if (swap) difference = -difference;
    if (stuck >= 0) cmp_out <= #0.5 stuck[0];
    else cmp_out <= #0.5 (difference + offset_mv > 0.0);
  end

  // results
  integer out;
  integer failures = 0;
  string  name;

  task automatic check(input string what, input bit pass, input real value);
    $fdisplay(out, "check %s %s %0.6f", what, pass ? "pass" : "fail", value);
    if (!pass) failures++;
  endtask

  task automatic finish();
    $fdisplay(out, "end %s %0d", name, words);
    $fclose(out);
    $finish;
  endtask

  // register port
  task automatic write_register(input logic [2:0] address, input logic [31:0] data);
    @(negedge clk_word);
    reg_address = address;
    reg_write_data = data;
    reg_write = 1'b1;
    @(negedge clk_word);
    reg_write = 1'b0;
  endtask

  task automatic read_status(output logic [31:0] data);
    reg_address = 3'd4;
    #0.1;
    data = reg_read_data;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [31:0] data);
    @(negedge clk_word);
    reg_address = address;
    #0.1;
    data = reg_read_data;
  endtask

  // serial stream
  function automatic logic [31:0] unmapped(input logic [31:0] data);
    logic [31:0] half;
    for (int position = 0; position < 32; position++) half[position] = data[serial_map::ser_bit(position)];
    return half;
  endfunction

  bit stream[$];

  task automatic serial_bits(input int halves);
    logic [31:0] half;
    stream.delete();
    repeat (halves) begin
      @(posedge clk_ser);
      #0.1;
      half = unmapped(ser_data);
      for (int position = 0; position < 32; position++) stream.push_back(half[position]);
    end
  endtask

  // bring-up
  integer limit_words;
  integer step_words;
  integer settle_words;
  integer locked_at;

  task automatic timeouts(input int settle, input int step, input int limit);
    settle_words = settle;
    step_words = step;
    limit_words = limit * 1024;
    write_register(3'd5, {12'(limit), 12'(step), 8'(settle)});
  endtask

  task automatic bring_up(input bit track_on, output logic [31:0] final_status, output int elapsed);
    logic [31:0] now;
    longint unsigned began;
    write_register(3'd0, {27'd0, track_on, 1'b0, 1'b0, 1'b1, 1'b1});
    began = words;
    do begin
      @(negedge clk_word);
      read_status(now);
    end while (now[3:0] != 4'd5 && now[3:0] != 4'd6 && words - began < 6 * limit_words);
    final_status = now;
    elapsed = int'(words - began);
    locked_at = int'(words);
  endtask

  task automatic settle(input int count);
    repeat (count) @(posedge clk_word);
  endtask

  task automatic check_levels(input string prefix);
    real error;
    error = (cm_now - (vdd - 0.5)) * 1000.0;
    check({prefix, "_swing_mvppd"}, swing_now >= 760.0 && swing_now <= 840.0, swing_now);
    check({prefix, "_cm_error_mv"}, error >= -25.0 && error <= 25.0, error);
  endtask

  // cases
  task automatic case_calibrate();
    logic [31:0] final_status;
    int elapsed;
    bit square;
    fork
      bring_up(1'b0, final_status, elapsed);
      begin
        wait (dut.state == 4'd2);
        settle(4);
        check("training_pre_post", ffe_pre == 0 && ffe_post == 0, real'({ffe_post, ffe_pre}));
        serial_bits(4);
        square = 1'b1;
        foreach (stream[i])
          if (stream[i] != stream[i - (i % 32)] || (i >= 32 && stream[i] == stream[i - 32])) square = 1'b0;
        check("training_square", square, real'(stream.size()));
      end
    join
    check("locked", final_status[4] && !final_status[5], real'(final_status[11:8]));
    check("bring_up_words", elapsed <= limit_words * 3, real'(elapsed));
    check("bias_step_wait", common_wait >= longint'(step_words), real'(common_wait));
    check("swing_wait", peak_wait >= longint'(settle_words), real'(peak_wait));
    settle(SETTLED_WORDS);
    check_levels("final");
    check("ffe_restored", ffe_pre == 3'd1 && ffe_post == 4'd10, real'({ffe_post, ffe_pre}));
  endtask

  task automatic case_fail(input int cause);
    logic [31:0] final_status;
    logic [31:0] mod_read;
    logic [31:0] bias_read;
    int elapsed;
    bring_up(1'b0, final_status, elapsed);
    check("failed", final_status[5] && !final_status[4], real'(final_status[3:0]));
    check("cause", final_status[11:8] == 4'(cause), real'(final_status[11:8]));
    check("within_timeout", elapsed <= limit_words, real'(elapsed));
    settle(4);
    read_register(3'd2, mod_read);
    read_register(3'd3, bias_read);
    check("safe_codes", modulation == 10'd712 && bias == 10'd323 && mod_read[9:0] == modulation
          && bias_read[9:0] == bias, real'(modulation));
  endtask

  task automatic case_timeout();
    logic [31:0] final_status;
    int elapsed;
    bring_up(1'b0, final_status, elapsed);
    check("failed", final_status[5], real'(final_status[3:0]));
    check("cause", final_status[11:8] == 4'd11, real'(final_status[11:8]));
    check("at_timeout", elapsed >= limit_words && elapsed <= limit_words + 1024, real'(elapsed));
  endtask

  // a calibration that either ends in range or says it can't
  task automatic case_recover();
    logic [31:0] final_status;
    int elapsed;
    bring_up(1'b0, final_status, elapsed);
    settle(SETTLED_WORDS);
    if (final_status[4]) begin
      check("recover_locked", 1'b1, real'(final_status[3:0]));
      check_levels("recover");
    end else begin
      check("recover_failed_with_cause", final_status[5] && final_status[11:8] != 4'd0,
            real'(final_status[11:8]));
      check("recover_safe_codes", modulation == 10'd712 && bias == 10'd323, real'(modulation));
    end
    check("recover_words", elapsed <= limit_words * 3, real'(elapsed));
  endtask

  task automatic case_codes();
    logic [31:0] final_status;
    int elapsed;
    bring_up(1'b0, final_status, elapsed);
    settle(4);
    check("finished", final_status[4] || final_status[5], real'(final_status[3:0]));
    $fdisplay(out, "codes %0d %0d %0d", modulation, bias, final_status);
  endtask

  real locked_cm;
  real held_swing;
  longint unsigned hold_seen = 0;

  // the locked code goes out for the last words of each hold; sample the plant there
  always @(posedge clk_word)
    if (dut.state == 4'd5 && dut.track_hold && dut.state_timer == 22'(step_words)) begin
      locked_cm = cm_now;
      held_swing = swing_now;
      hold_seen <= hold_seen + 1;
    end

  task automatic case_track(input int drift);
    logic [31:0] final_status;
    int elapsed;
    longint unsigned holds;
    real error;
    bring_up(1'b1, final_status, elapsed);
    check("locked", final_status[4] && !final_status[5], real'(final_status[11:8]));
    drift_start = words;
    drift_words = longint'(drift);
    drifting = 1'b1;
    settle(drift + 40 * step_words);
    @(negedge clk_word);
    read_status(final_status);
    check("still_locked", final_status[4] && !final_status[5], real'(final_status[11:8]));
    holds = hold_seen;
    wait (hold_seen > holds);
    error = (locked_cm - (vdd - 0.5)) * 1000.0;
    check("track_swing_mvppd", held_swing >= 760.0 && held_swing <= 840.0, held_swing);
    check("track_cm_error_mv", error >= -25.0 && error <= 25.0, error);
    // a tracker that walked to one raw trip point would sit the comparator offset away
    check("track_offset_cancelled", error >= -5.0 && error <= 5.0, error);
  endtask

  task automatic case_burst();
    logic [31:0] final_status;
    int elapsed;
    logic [9:0] held_modulation;
    logic [9:0] held_bias;
    bit strobed;
    bit moved;
    bring_up(1'b1, final_status, elapsed);
    check("locked", final_status[4] && !final_status[5], real'(final_status[11:8]));
    write_register(3'd0, {27'd0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1});
    settle(3 * step_words + 17);

    // burst_en changes just after an edge, so tx_on must change on the next one
    @(posedge clk_word);
    #0.5 burst_en = 1'b1;
    check("tx_on_before_edge", tx_on == 1'b1, real'(tx_on));
    @(posedge clk_word);
    #0.1;
    check("tx_on_after_one_register", tx_on == 1'b0, real'(tx_on));
    held_modulation = dut.locked_modulation;
    held_bias = dut.locked_bias;
    @(posedge clk_word);
    #0.1;
    check("idle_codes_locked", modulation == held_modulation && bias == held_bias, real'(bias));
    strobed = 1'b0;
    moved = 1'b0;
    repeat (3 * step_words) begin
      @(posedge clk_word);
      #0.1;
      if (cmp_clk) strobed = 1'b1;
      if (modulation != held_modulation || bias != held_bias) moved = 1'b1;
    end
    check("idle_loop_stopped", !strobed, real'(strobed));
    check("idle_codes_held", !moved, real'(moved));

    @(posedge clk_word);
    #0.5 burst_en = 1'b0;
    @(posedge clk_word);
    #0.1;
    check("tx_on_wake_after_one_register", tx_on == 1'b1, real'(tx_on));
    strobed = 1'b0;
    repeat (2 * step_words + 40) begin
      @(posedge clk_word);
      #0.1;
      if (cmp_clk) strobed = 1'b1;
    end
    check("loop_resumes", strobed, real'(strobed));
    @(negedge clk_word);
    read_status(final_status);
    check("locked_after_wake", final_status[4] && !final_status[5], real'(final_status[11:8]));
  endtask

  task automatic case_prbs();
    bit recurrence;
    bit lively;
    write_register(3'd0, {27'd0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b1});
    settle(4);
    serial_bits(16);
    recurrence = 1'b1;
    lively = 1'b0;
    for (int i = 7; i < stream.size(); i++) begin
      if (stream[i] != (stream[i - 7] ^ stream[i - 6])) recurrence = 1'b0;
      if (stream[i] != stream[i - 1]) lively = 1'b1;
    end
    check("prbs7_recurrence", recurrence && lively, real'(stream.size()));
    write_register(3'd0, {27'd0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1});
    settle(4);
    serial_bits(4);
    recurrence = 1'b0;
    for (int start = 0; start <= 32; start += 32) begin
      bit same;
      same = 1'b1;
      for (int i = 0; i < 64; i++) if (stream[start + i] != tx_word[i]) same = 1'b0;
      if (same) recurrence = 1'b1;
    end
    check("tx_word_order", recurrence, real'(stream.size()));
  endtask

  // ser_data as the launch flip-flops would take it, PRBS7 on
  task automatic case_record(input int halves);
    write_register(3'd0, {27'd0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b1});
    settle(4);
    repeat (halves) begin
      @(posedge clk_ser);
      #0.1;
      $fdisplay(out, "ser %0d", ser_data);
    end
    check("recorded", !$isunknown(ser_data), real'(halves));
  endtask

  // reset: every output is known once reset is released
  task automatic case_reset();
    int unknown;
    settle(2);
    #0.1;
    unknown = 0;
    if ($isunknown(ser_data)) unknown++;
    if ($isunknown(modulation)) unknown++;
    if ($isunknown(bias)) unknown++;
    if ($isunknown(ffe_pre)) unknown++;
    if ($isunknown(ffe_post)) unknown++;
    if ($isunknown(tx_on)) unknown++;
    if ($isunknown(select)) unknown++;
    if ($isunknown(swap)) unknown++;
    if ($isunknown(cmp_clk)) unknown++;
    for (int address = 0; address < 8; address++) begin
      reg_address = 3'(address);
      #0.1;
      if ($isunknown(reg_read_data)) begin
        unknown++;
        break;
      end
    end
    $fdisplay(out, "reset_unknown_outputs %0d", unknown);
    check("reset_known", unknown == 0, real'(unknown));
  endtask

  function automatic real number(input string key, input real fallback);
    real value;
    if ($value$plusargs({key, "=%f"}, value)) return value;
    return fallback;
  endfunction

  initial begin
    string path;
    int cause;
    int drift;
    int halves;
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out file given");
    if (!$value$plusargs("case=%s", name)) $fatal(1, "no +case given");
    out = $fopen(path, "w");
    if (out == 0) $fatal(1, "cannot open %s", path);
    vdd = number("vdd", 2.5);
    swing_offset = number("a0", 0.0);
    swing_gain = number("a1", 1.1);
    cm_base = number("c0", 2.5);
    cm_modulation = number("cmod", -0.00054);
    cm_bias = number("cbias", -0.00036);
    tau_ns = number("tau", 1000.0);
    offset_mv = number("offset", 0.0);
    instant = number("instant", 0.5);
    drift_swing_offset = number("drift_a0", swing_offset);
    drift_swing_gain = number("drift_a1", swing_gain);
    drift_cm_base = number("drift_c0", cm_base);
    drift_cm_modulation = number("drift_cmod", cm_modulation);
    drift_cm_bias = number("drift_cbias", cm_bias);
    if (!$value$plusargs("stuck=%d", stuck)) stuck = -1;
    if (!$value$plusargs("cause=%d", cause)) cause = 0;
    if (!$value$plusargs("drift=%d", drift)) drift = 0;
    if (!$value$plusargs("halves=%d", halves)) halves = 8;
    settle_words = 16;
    step_words = 1000;
    limit_words = 32 * 1024;

    // the far end starts settled at the reset codes
    slow_now = cm_base + cm_modulation * 712.0 + cm_bias * 323.0;
    cm_now = slow_now;
    swing_now = swing_offset + swing_gain * 712.0;

    repeat (3) @(posedge clk_word);
    #1 rst_n = 1'b1;

    if (name == "reset") case_reset();
    else if (name == "calibrate") begin
      settle(2);
      case_calibrate();
    end
    else if (name == "fail") case_fail(cause);
    else if (name == "timeout") begin
      timeouts(16, 1000, 4);
      case_timeout();
    end
    else if (name == "track") case_track(drift);
    else if (name == "burst") case_burst();
    else if (name == "recover") case_recover();
    else if (name == "codes") case_codes();
    else if (name == "prbs") case_prbs();
    else if (name == "record") case_record(halves);
    else $fatal(1, "no case %s", name);
    finish();
  end

  // a case that hangs is a failure, not a pass
  initial begin
    longint unsigned ceiling;
    if (!$value$plusargs("ceiling=%d", ceiling)) ceiling = 400000;
    wait (words > ceiling);
    check("watchdog", 1'b0, real'(words));
    finish();
  end

endmodule
