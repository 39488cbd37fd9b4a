module smitx_logic #(
  parameter logic [9:0] MODULATION_RESET = 10'd712,
  parameter logic [9:0] BIAS_RESET = 10'd323,
  parameter logic [2:0] PRE_RESET = 3'd1,
  parameter logic [3:0] POST_RESET = 4'd10,
  parameter int unsigned CHECK_MARGIN = 8
) (
  input  logic        clk_word,
  input  logic        clk_ser,
  input  logic        rst_n,

  input  logic [63:0] tx_word,
  input  logic        burst_en,
  input  logic        cmp_out,

  input  logic [2:0]  reg_address,
  input  logic        reg_write,
  input  logic [31:0] reg_write_data,
  output logic [31:0] reg_read_data,

  output logic [31:0] ser_data,
  output logic [9:0]  modulation,
  output logic [9:0]  bias,
  output logic [2:0]  ffe_pre,
  output logic [3:0]  ffe_post,
  output logic        tx_on,
  output logic [1:0]  select,
  output logic        swap,
  output logic        cmp_clk
);

  localparam logic [2:0] ADDRESS_CONTROL = 3'd0;
  localparam logic [2:0] ADDRESS_FFE = 3'd1;
  localparam logic [2:0] ADDRESS_MODULATION = 3'd2;
  localparam logic [2:0] ADDRESS_BIAS = 3'd3;
  localparam logic [2:0] ADDRESS_STATUS = 3'd4;
  localparam logic [2:0] ADDRESS_TIMEOUTS = 3'd5;

  localparam logic [1:0] SELECT_PEAK = 2'd0;
  localparam logic [1:0] SELECT_COMMON = 2'd2;

  localparam logic [3:0] CAUSE_NONE = 4'd0;
  localparam logic [3:0] CAUSE_SWING_END = 4'd1;
  localparam logic [3:0] CAUSE_COMMON_END = 4'd2;
  localparam logic [3:0] CAUSE_CHECK = 4'd3;
  localparam logic [3:0] CAUSE_TRACK_END = 4'd4;
  localparam logic [3:0] CAUSE_TIMEOUT = 4'd8;

  localparam logic [63:0] SQUARE = {32'h0000_0000, 32'hffff_ffff};
  localparam logic [9:0] TOP = '1;

  typedef enum logic [3:0] {
    IDLE = 4'd0, SETTLE = 4'd1, SWING = 4'd2, COMMON = 4'd3, CHECK = 4'd4, LOCKED = 4'd5, FAILED = 4'd6
  } state_t;

  typedef enum logic [1:0] {WAIT, STROBE, SYNC, DECIDE} phase_t;

  // registers
  logic        enable;
  logic        burst_mode;
  logic        prbs_source;
  logic        track;
  logic        start;
  logic [2:0]  pre_units;
  logic [3:0]  post_units;
  logic [9:0]  modulation_register;
  logic [9:0]  bias_register;
  logic        modulation_override;
  logic        bias_override;
  logic [7:0]  settle_limit;
  logic [11:0] step_limit;
  logic [11:0] state_limit;

  // sequencer
  state_t      state;
  logic [3:0]  cause;
  logic [21:0] state_timer;
  logic        timed_out;
  logic        training;
  logic [1:0]  check_index;
  logic        check_wrong;
  logic        track_second;
  logic        track_hold;

  // trial timing and comparator
  phase_t      phase;
  logic [11:0] wait_count;
  logic [11:0] wait_limit;
  logic        want_decision;
  logic        decision;
  logic        decision_valid;
  logic        above;

  // codes
  logic [9:0]  locked_modulation;
  logic [9:0]  locked_bias;
  logic [3:0]  locked_remainder;
  logic [9:0]  track_first;
  logic [9:0]  track_other;
  logic [9:0]  trial_modulation;
  logic [9:0]  trial_bias;
  logic [1:0]  trial_select;
  logic        trial_swap;
  logic [9:0]  trial_followed;
  logic [9:0]  next_first;
  logic [9:0]  next_other;
  logic [9:0]  next_bias;
  logic [3:0]  trial_remainder;
  logic [9:0]  modulation_in_use;
  logic [9:0]  bias_in_use;
  logic [9:0]  trained;

  // engine
  logic        engine_start;
  logic        engine_again;
  logic        retried;
  logic [9:0]  reseed;
  logic [9:0]  engine_initial;
  logic signed [12:0] shift;
  logic        engine_valid;
  logic [1:0]  engine_select;
  logic        engine_swap;
  logic [9:0]  engine_modulation;
  logic [9:0]  engine_bias;
  logic        engine_trial;
  logic        engine_done;
  logic        engine_failed;
  logic [2:0]  engine_ends;
  logic [9:0]  swing_first;
  logic [9:0]  swing_second;
  logic [9:0]  common_first;
  logic [9:0]  common_second;
  logic [3:0]  engine_remainder;

  // data
  logic [63:0] word;
  logic        word_toggle;
  logic [6:0]  prbs_state;
  logic [6:0]  prbs_next;
  logic [63:0] prbs_bits;

  function automatic logic [9:0] clamp(input logic signed [12:0] value);
    if (value < 0) return '0;
    if (value > 13'sd1023) return TOP;
    return 10'(value);
  endfunction

  // burst and comparator inputs
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) tx_on <= 1'b0;
    else tx_on <= enable && !(burst_mode && burst_en);
  end

  synchroniser comparator_sync (.clk(clk_word), .rst_n, .in(cmp_out), .out(decision));

  // register block
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      enable <= 1'b0;
      burst_mode <= 1'b0;
      prbs_source <= 1'b0;
      track <= 1'b0;
      start <= 1'b0;
      pre_units <= PRE_RESET;
      post_units <= POST_RESET;
      modulation_register <= MODULATION_RESET;
      bias_register <= BIAS_RESET;
      modulation_override <= 1'b0;
      bias_override <= 1'b0;
      settle_limit <= 8'd16;
      step_limit <= 12'd1000;
      state_limit <= 12'd32;
    end else begin
      start <= 1'b0;
      if (reg_write) begin
        case (reg_address)
          ADDRESS_CONTROL: begin
            enable <= reg_write_data[0];
            start <= reg_write_data[1];
            burst_mode <= reg_write_data[2];
            prbs_source <= reg_write_data[3];
            track <= reg_write_data[4];
          end
          ADDRESS_FFE: begin
            pre_units <= reg_write_data[2:0];
            post_units <= reg_write_data[7:4];
          end
          ADDRESS_MODULATION: begin
            modulation_register <= reg_write_data[9:0];
            modulation_override <= reg_write_data[16];
          end
          ADDRESS_BIAS: begin
            bias_register <= reg_write_data[9:0];
            bias_override <= reg_write_data[16];
          end
          ADDRESS_TIMEOUTS: begin
            settle_limit <= reg_write_data[7:0];
            step_limit <= reg_write_data[19:8];
            state_limit <= reg_write_data[31:20];
          end
          default: ;
        endcase
      end
    end
  end

  always_comb begin
    case (reg_address)
      ADDRESS_CONTROL: reg_read_data = {27'd0, track, prbs_source, burst_mode, 1'b0, enable};
      ADDRESS_FFE: reg_read_data = {24'd0, post_units, 1'b0, pre_units};
      ADDRESS_MODULATION: reg_read_data = {15'd0, modulation_override, 6'd0, modulation_in_use};
      ADDRESS_BIAS: reg_read_data = {15'd0, bias_override, 6'd0, bias_in_use};
      ADDRESS_STATUS:
        reg_read_data = {16'd0, engine_ends, tx_on, cause, 2'd0, state == FAILED, state == LOCKED, state};
      ADDRESS_TIMEOUTS: reg_read_data = {state_limit, step_limit, settle_limit};
      default: reg_read_data = '0;
    endcase
  end

  // searches
  calibration #(.WIDTH(10)) engine (
    .clk(clk_word), .rst_n, .start(engine_start), .start_common(engine_again),
    .modulation_initial(trained), .decision, .decision_valid(engine_valid), .sink_initial(engine_initial),
    .select(engine_select), .swap(engine_swap), .modulation(engine_modulation), .sink(engine_bias),
    .trial_valid(engine_trial), .done(engine_done), .failed(engine_failed), .ends(engine_ends),
    .swing_first, .swing_second, .common_first, .common_second, .remainder(engine_remainder)
  );

  assign engine_start = (state == SETTLE) && (state_timer[7:0] == settle_limit) && tx_on;
  assign engine_valid = decision_valid && (state == SWING || state == COMMON);

  // a sink search that leaves the followed code too far from the trained one runs once more from
  // the sink that keeps the trained code, taking the plan's 3/2 ratio of the pad's two slopes
  assign shift = $signed({3'd0, engine_modulation}) - $signed({3'd0, trained});
  assign reseed = clamp($signed({3'd0, engine_bias}) + ((shift * 13'sd3) >>> 1));
  assign engine_again = (state == COMMON) && engine_done && !engine_failed && !retried && tx_on
                        && (shift > $signed(13'(CHECK_MARGIN)) || shift < -$signed(13'(CHECK_MARGIN)));
  assign engine_initial = engine_again ? reseed : bias_register;

  assign trained = 10'(({1'b0, swing_first} + {1'b0, swing_second} + 11'd1) >> 1);

  // check and tracking trials
  always_comb begin
    trial_select = SELECT_COMMON;
    trial_swap = 1'b0;
    trial_bias = locked_bias;
    if (state == CHECK) begin
      case (check_index)
        2'd0: trial_select = SELECT_PEAK;
        2'd1: begin
          trial_select = SELECT_PEAK;
          trial_swap = 1'b1;
        end
        2'd2: trial_bias = clamp($signed({3'd0, common_first}) + 13'(CHECK_MARGIN));
        default: begin
          trial_swap = 1'b1;
          trial_bias = clamp($signed({3'd0, common_second}) - 13'(CHECK_MARGIN));
        end
      endcase
    end else if (state == LOCKED) begin
      trial_swap = track_second && !track_hold;
      if (track_hold) trial_bias = next_bias;
      else trial_bias = track_second ? track_other : track_first;
    end
  end

  // the swing check asks whether the followed code lies within the margin of the trained one
  always_comb begin
    logic signed [12:0] locked_shift;
    locked_shift = $signed({3'd0, locked_modulation}) - $signed({3'd0, trained});
    if (state == CHECK && check_index == 2'd0)
      trial_modulation = clamp($signed({3'd0, swing_first}) + locked_shift + 13'(CHECK_MARGIN));
    else if (state == CHECK && check_index == 2'd1)
      trial_modulation = clamp($signed({3'd0, swing_second}) + locked_shift - 13'(CHECK_MARGIN));
    else
      trial_modulation = trial_followed;
  end

  follow #(.WIDTH(10)) trial_follow (
    .modulation_from(locked_modulation), .remainder_from(locked_remainder), .sink_from(locked_bias),
    .sink_to(trial_bias), .modulation_to(trial_followed), .remainder_to(trial_remainder)
  );

  // each tracking update moves both crossings one code toward the decision and takes their mean
  assign above = decision ^ trial_swap;
  assign next_first = above ? track_first + 1'b1 : track_first - 1'b1;
  assign next_other = above ? track_other + 1'b1 : track_other - 1'b1;
  assign next_bias = 10'(({1'b0, track_first} + {1'b0, track_other} + 11'd1) >> 1);

  assign check_wrong = (check_index == 2'd0 || check_index == 2'd3) ? !above : above;

  // decisions: wait, strobe, two flip-flops, read
  always_comb begin
    case (state)
      SWING: want_decision = engine_trial;
      COMMON: want_decision = engine_trial;
      CHECK: want_decision = 1'b1;
      LOCKED: want_decision = track && !track_hold;
      default: want_decision = 1'b0;
    endcase
    if (state == SWING || (state == CHECK && check_index[1] == 1'b0)) wait_limit = {4'd0, settle_limit};
    else wait_limit = step_limit;
  end

  assign decision_valid = (phase == DECIDE);

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      phase <= WAIT;
      wait_count <= '0;
      cmp_clk <= 1'b0;
    end else if (!want_decision || !tx_on) begin
      phase <= WAIT;
      wait_count <= '0;
      cmp_clk <= 1'b0;
    end else begin
      case (phase)
        WAIT: if (wait_count >= wait_limit) begin
          phase <= STROBE;
          wait_count <= '0;
          cmp_clk <= 1'b1;
        end else begin
          wait_count <= wait_count + 1'b1;
        end
        STROBE: begin
          phase <= SYNC;
          cmp_clk <= 1'b0;
        end
        SYNC: if (wait_count == 12'd2) phase <= DECIDE;
              else wait_count <= wait_count + 1'b1;
        default: begin
          phase <= WAIT;
          wait_count <= '0;
        end
      endcase
    end
  end

  // sequencer
  assign timed_out = state_timer >= {state_limit, 10'd0} && state != IDLE && state != FAILED;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      cause <= CAUSE_NONE;
      state_timer <= '0;
      check_index <= '0;
      track_second <= 1'b0;
      track_hold <= 1'b0;
      locked_modulation <= '0;
      locked_bias <= '0;
      locked_remainder <= '0;
      track_first <= '0;
      track_other <= '0;
      retried <= 1'b0;
    end else if (!enable) begin
      state <= IDLE;
      state_timer <= '0;
    end else if (start) begin
      state <= SETTLE;
      cause <= CAUSE_NONE;
      state_timer <= '0;
      retried <= 1'b0;
    end else if (timed_out) begin
      state <= FAILED;
      cause <= CAUSE_TIMEOUT | 4'(state);
    end else if (tx_on) begin
      state_timer <= state_timer + 1'b1;
      case (state)
        SETTLE: if (engine_start) begin
          state <= SWING;
          state_timer <= '0;
        end

        SWING: if (engine_select == SELECT_COMMON) begin
          state <= COMMON;
          state_timer <= '0;
        end else if (engine_done) begin
          state <= FAILED;
          cause <= CAUSE_SWING_END;
        end

        COMMON: if (engine_again) begin
          retried <= 1'b1;
          state_timer <= '0;
        end else if (engine_done) begin
          state_timer <= '0;
          if (engine_failed) begin
            state <= FAILED;
            cause <= CAUSE_COMMON_END;
          end else begin
            state <= CHECK;
            check_index <= '0;
            locked_modulation <= engine_modulation;
            locked_bias <= engine_bias;
            locked_remainder <= engine_remainder;
            track_first <= common_first;
            track_other <= common_second;
          end
        end

        CHECK: if (decision_valid) begin
          if (check_wrong) begin
            state <= FAILED;
            cause <= CAUSE_CHECK;
          end else if (check_index == 2'd3) begin
            state <= LOCKED;
            state_timer <= '0;
            track_second <= 1'b0;
            track_hold <= 1'b0;
          end else begin
            check_index <= check_index + 1'b1;
          end
        end

        LOCKED: if (!track) begin
          state_timer <= '0;
          track_second <= 1'b0;
          track_hold <= 1'b0;
        end else if (decision_valid && !track_hold) begin
          if (!track_second) begin
            track_first <= next_first;
            track_second <= 1'b1;
          end else begin
            track_other <= next_other;
            track_second <= 1'b0;
            track_hold <= 1'b1;
            state_timer <= '0;
            if (track_first == '0 || track_first == TOP || next_other == '0 || next_other == TOP) begin
              state <= FAILED;
              cause <= CAUSE_TRACK_END;
            end
          end
        end else if (track_hold && state_timer >= {10'd0, step_limit}) begin
          // the mean goes out during the hold and is taken as the locked code at its end
          track_hold <= 1'b0;
          state_timer <= '0;
          locked_bias <= trial_bias;
          locked_modulation <= trial_followed;
          locked_remainder <= trial_remainder;
        end

        default: ;
      endcase
    end
  end

  // codes
  always_comb begin
    case (state)
      SWING, COMMON: begin
        modulation_in_use = engine_modulation;
        bias_in_use = engine_bias;
      end
      CHECK: begin
        modulation_in_use = trial_modulation;
        bias_in_use = trial_bias;
      end
      LOCKED: begin
        modulation_in_use = (tx_on && track) ? trial_modulation : locked_modulation;
        bias_in_use = (tx_on && track) ? trial_bias : locked_bias;
      end
      default: begin
        modulation_in_use = modulation_register;
        bias_in_use = bias_register;
      end
    endcase
    if (modulation_override) modulation_in_use = modulation_register;
    if (bias_override) bias_in_use = bias_register;
  end

  assign training = (state == SETTLE || state == SWING || state == COMMON || state == CHECK);

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      modulation <= MODULATION_RESET;
      bias <= BIAS_RESET;
      ffe_pre <= PRE_RESET;
      ffe_post <= POST_RESET;
      select <= SELECT_PEAK;
      swap <= 1'b0;
    end else begin
      modulation <= modulation_in_use;
      bias <= bias_in_use;
      ffe_pre <= training ? 3'd0 : pre_units;
      ffe_post <= training ? 4'd0 : post_units;
      select <= (state == SWING || state == COMMON) ? engine_select : trial_select;
      swap <= (state == SWING || state == COMMON) ? engine_swap : trial_swap;
    end
  end

  // data
  prbs7_word generator (.state(prbs_state), .bits(prbs_bits), .next(prbs_next));

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      word <= '0;
      word_toggle <= 1'b0;
      prbs_state <= 7'h7f;
    end else begin
      word_toggle <= !word_toggle;
      if (training) word <= SQUARE;
      else if (prbs_source) word <= prbs_bits;
      else word <= tx_word;
      if (prbs_source && !training) prbs_state <= prbs_next;
    end
  end

  serialiser lane_serialiser (.clk_ser, .rst_n, .word, .word_toggle, .ser_data);

endmodule
