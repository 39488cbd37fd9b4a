module prbs7_word (
  input  logic [6:0]  state,
  output logic [63:0] bits,
  output logic [6:0]  next
);

  // x^7 + x^6 + 1, 64 steps a word clock, bit 0 leaving first
  always_comb begin
    logic [6:0] shift;
    shift = state;
    for (int position = 0; position < 64; position++) begin
      bits[position] = shift[6];
      shift = {shift[5:0], shift[6] ^ shift[5]};
    end
    next = shift;
  end

endmodule
