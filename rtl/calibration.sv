module calibration #(
  parameter int unsigned WIDTH = 10
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic             decision,
  input  logic             decision_valid,
  input  logic [WIDTH-1:0] sink_initial,
  output logic [1:0]       select,
  output logic             swap,
  output logic [WIDTH-1:0] modulation,
  output logic [WIDTH-1:0] sink,
  output logic             trial_valid,
  output logic             done,
  output logic             failed
);

  localparam logic [1:0] SELECT_PEAK = 2'd0;
  localparam logic [1:0] SELECT_COMMON = 2'd2;
  localparam logic [WIDTH-1:0] TOP = '1;

  typedef enum logic [1:0] {IDLE, SWING, COMMON, FINISHED} state_t;

  state_t                     state;
  logic [$clog2(WIDTH)-1:0]   bit_index;
  logic [WIDTH-1:0]           result;
  logic [WIDTH-1:0]           first;
  logic [WIDTH-1:0]           trial;
  logic [WIDTH:0]             sum;
  logic                       above;
  logic                       keep;
  logic                       at_end;
  logic [WIDTH-1:0]           modulation_code;
  logic [WIDTH-1:0]           sink_code;

  assign trial = result | (WIDTH'(1) << bit_index);
  assign sum = {1'b0, first} + {1'b0, result} + (WIDTH + 1)'(1);

  // the comparator reads detector over threshold unless swapped
  assign above = decision ^ swap;

  // more modulation raises the peak, more sink current lowers the common mode
  assign keep = (state == SWING) ? !above : above;
  assign at_end = (result == '0) || (result == TOP);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      bit_index <= '0;
      result <= '0;
      first <= '0;
      swap <= 1'b0;
      modulation_code <= '0;
      sink_code <= '0;
      trial_valid <= 1'b0;
      done <= 1'b0;
      failed <= 1'b0;
    end else begin
      case (state)
        IDLE: if (start) begin
          state <= SWING;
          bit_index <= ($clog2(WIDTH))'(WIDTH - 1);
          result <= '0;
          swap <= 1'b0;
          sink_code <= sink_initial;
          done <= 1'b0;
          failed <= 1'b0;
          trial_valid <= 1'b1;
        end

        SWING, COMMON: if (decision_valid && trial_valid) begin
          if (keep) result <= trial;
          if (bit_index != 0) begin
            bit_index <= bit_index - 1'b1;
          end else begin
            trial_valid <= 1'b0;
          end
        end else if (!trial_valid) begin
          if (at_end) failed <= 1'b1;
          bit_index <= ($clog2(WIDTH))'(WIDTH - 1);
          trial_valid <= 1'b1;
          if (!swap) begin
            first <= result;
            result <= '0;
            swap <= 1'b1;
          end else begin
            swap <= 1'b0;
            result <= '0;
            if (state == SWING) begin
              modulation_code <= sum[WIDTH:1];
              state <= COMMON;
            end else begin
              sink_code <= sum[WIDTH:1];
              state <= FINISHED;
              trial_valid <= 1'b0;
            end
          end
        end

        FINISHED: done <= 1'b1;

        default: state <= IDLE;
      endcase
    end
  end

  assign select = (state == COMMON) ? SELECT_COMMON : SELECT_PEAK;
  assign modulation = (state == SWING) ? trial : modulation_code;
  assign sink = (state == COMMON) ? trial : sink_code;

endmodule
