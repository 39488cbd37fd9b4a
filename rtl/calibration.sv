module calibration #(
  parameter int unsigned WIDTH = 10
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic             start_common,
  input  logic [WIDTH-1:0] modulation_initial,
  input  logic             decision,
  input  logic             decision_valid,
  input  logic [WIDTH-1:0] sink_initial,
  output logic [1:0]       select,
  output logic             swap,
  output logic [WIDTH-1:0] modulation,
  output logic [WIDTH-1:0] sink,
  output logic             trial_valid,
  output logic             done,
  output logic             failed,
  output logic [2:0]       ends,
  output logic [WIDTH-1:0] swing_first,
  output logic [WIDTH-1:0] swing_second,
  output logic [WIDTH-1:0] common_first,
  output logic [WIDTH-1:0] common_second,
  output logic [3:0]       remainder
);

  localparam logic [1:0] SELECT_PEAK = 2'd0;
  localparam logic [1:0] SELECT_COMMON = 2'd2;
  localparam logic [WIDTH-1:0] TOP = '1;

  typedef enum logic [1:0] {IDLE, SWING, COMMON, FINISHED} state_t;

  state_t                   state;
  logic [$clog2(WIDTH)-1:0] bit_index;
  logic [WIDTH-1:0]         result;
  logic [WIDTH-1:0]         first;
  logic [WIDTH-1:0]         trial;
  logic [WIDTH-1:0]         kept;
  logic [WIDTH:0]           sum;
  logic [WIDTH-1:0]         mean;
  logic                     above;
  logic                     keep;
  logic                     last;
  logic                     kept_at_end;
  logic                     first_at_end;
  logic [WIDTH-1:0]         trained;
  logic [WIDTH-1:0]         seed;
  logic [WIDTH-1:0]         seed_given;
  logic                     seeded;
  logic [WIDTH-1:0]         followed;
  logic [WIDTH-1:0]         modulation_code;
  logic [WIDTH-1:0]         sink_code;
  logic [WIDTH-1:0]         final_followed;
  logic [3:0]               final_remainder;
  logic [3:0]               followed_remainder;
  logic [3:0]               remainder_code;

  assign trial = result | (WIDTH'(1) << bit_index);
  assign last = (bit_index == 0);

  // the comparator reads detector over threshold unless swapped
  assign above = decision ^ swap;

  // more modulation raises the peak, more sink current lowers the common mode
  assign keep = (state == SWING) ? !above : above;
  assign kept = keep ? trial : result;
  assign kept_at_end = (kept == '0) || (kept == TOP);
  assign first_at_end = (first == '0) || (first == TOP);
  assign sum = {1'b0, first} + {1'b0, kept} + (WIDTH + 1)'(1);
  assign mean = WIDTH'(sum >> 1);

  // tail and sink are both affine in 1/R (tail = 8 mA + 0.4 V/R, sink = 0.3 V/R - 4 mA), so the
  // trained tail names the sink of the same termination, 9/4 of its code less 1280 codes
  always_comb begin
    logic signed [WIDTH+3:0] estimate;
    estimate = (WIDTH + 4)'((9 * int'(trained)) / 4) - (WIDTH + 4)'(1280);
    if (seeded) seed = seed_given;
    else if (estimate < 0) seed = '0;
    else if (estimate > (WIDTH + 4)'(TOP)) seed = TOP;
    else seed = WIDTH'(estimate);
  end

  follow #(.WIDTH(WIDTH)) trial_follow (
    .modulation_from(trained), .remainder_from(4'd0), .sink_from(seed), .sink_to(trial),
    .modulation_to(followed), .remainder_to(followed_remainder)
  );

  follow #(.WIDTH(WIDTH)) final_follow (
    .modulation_from(trained), .remainder_from(4'd0), .sink_from(seed), .sink_to(mean),
    .modulation_to(final_followed), .remainder_to(final_remainder)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      bit_index <= '0;
      result <= '0;
      first <= '0;
      swap <= 1'b0;
      trained <= '0;
      modulation_code <= '0;
      sink_code <= '0;
      trial_valid <= 1'b0;
      done <= 1'b0;
      failed <= 1'b0;
      ends <= '0;
      swing_first <= '0;
      swing_second <= '0;
      common_first <= '0;
      common_second <= '0;
      remainder_code <= '0;
      seed_given <= '0;
      seeded <= 1'b0;
    end else if (start) begin
      seeded <= 1'b0;
      state <= SWING;
      bit_index <= ($clog2(WIDTH))'(WIDTH - 1);
      result <= '0;
      swap <= 1'b0;
      sink_code <= sink_initial;
      remainder_code <= '0;
      done <= 1'b0;
      failed <= 1'b0;
      ends <= '0;
      trial_valid <= 1'b1;
    end else if (start_common) begin
      // a second sink search from a given seed, the trained code kept
      state <= COMMON;
      bit_index <= ($clog2(WIDTH))'(WIDTH - 1);
      result <= '0;
      swap <= 1'b0;
      trained <= modulation_initial;
      seed_given <= sink_initial;
      seeded <= 1'b1;
      done <= 1'b0;
      failed <= 1'b0;
      ends <= '0;
      trial_valid <= 1'b1;
    end else begin
      case (state)
        SWING, COMMON: if (decision_valid && trial_valid) begin
          if (!last) begin
            result <= kept;
            bit_index <= bit_index - 1'b1;
          end else if (!swap) begin
            first <= kept;
            result <= '0;
            swap <= 1'b1;
            bit_index <= ($clog2(WIDTH))'(WIDTH - 1);
          end else begin
            result <= '0;
            swap <= 1'b0;
            bit_index <= ($clog2(WIDTH))'(WIDTH - 1);
            ends <= ends + 3'(kept_at_end) + 3'(first_at_end);
            if (state == SWING) begin
              swing_first <= first;
              swing_second <= kept;
              trained <= mean;
              modulation_code <= mean;
              if (kept_at_end || first_at_end) begin
                failed <= 1'b1;
                state <= FINISHED;
                trial_valid <= 1'b0;
              end else begin
                state <= COMMON;
              end
            end else begin
              common_first <= first;
              common_second <= kept;
              sink_code <= mean;
              modulation_code <= final_followed;
              remainder_code <= final_remainder;
              failed <= kept_at_end || first_at_end;
              state <= FINISHED;
              trial_valid <= 1'b0;
            end
          end
        end

        FINISHED: done <= 1'b1;

        default: ;
      endcase
    end
  end

  assign select = (state == COMMON) ? SELECT_COMMON : SELECT_PEAK;
  assign modulation = (state == SWING) ? trial : (state == COMMON) ? followed : modulation_code;
  assign sink = (state == COMMON) ? trial : sink_code;
  assign remainder = (state == COMMON) ? followed_remainder : remainder_code;

endmodule
