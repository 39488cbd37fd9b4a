module serialiser (
  input  logic        clk_ser,
  input  logic        rst_n,
  input  logic [63:0] word,
  input  logic        word_toggle,
  output logic [31:0] ser_data
);

  logic [31:0] held;
  logic        seen;
  logic [31:0] lower;
  logic [31:0] upper;

  for (genvar position = 0; position < 32; position++) begin : map
    assign lower[serial_map::ser_bit(position)] = word[position];
    assign upper[serial_map::ser_bit(position)] = held[position];
  end

  // a new word is seen on the clk_ser edge between two clk_word edges, so the held copy is
  // stable when the upper half goes out on the edge that coincides with the next word
  always_ff @(posedge clk_ser or negedge rst_n) begin
    if (!rst_n) begin
      held <= '0;
      seen <= 1'b0;
      ser_data <= '0;
    end else if (word_toggle != seen) begin
      seen <= word_toggle;
      held <= word[63:32];
      ser_data <= lower;
    end else begin
      ser_data <= upper;
    end
  end

endmodule
