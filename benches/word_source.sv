`timescale 1ps/1ps

// ser_data words for the launch flip-flops, one a clk_ser cycle, changing mid-cycle;
// 127 words hold a whole number of PRBS7 periods, so the stream wraps seamlessly
module word_source (
  input  logic        clk,
  output logic [31:0] data
);

  localparam int unsigned DEPTH = 127;
  localparam int unsigned HALF_PERIOD_PS = 1600;

  logic [31:0] words [DEPTH];
  int unsigned next;

  initial begin
    $readmemh("words.hex", words);
    next = 0;
    data = '0;
  end

  always @(posedge clk) begin
    data <= #(HALF_PERIOD_PS) words[next];
    next <= (next + 1) % DEPTH;
  end

endmodule
