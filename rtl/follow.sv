module follow #(
  parameter int unsigned WIDTH = 10
) (
  input  logic [WIDTH-1:0] modulation_from,
  input  logic [3:0]       remainder_from,
  input  logic [WIDTH-1:0] sink_from,
  input  logic [WIDTH-1:0] sink_to,
  output logic [WIDTH-1:0] modulation_to,
  output logic [3:0]       remainder_to
);

  // a sink step of one code moves the tail by 4/3 of its current, 4/9 of a modulation code;
  // the ninths left over are carried in the remainder
  localparam int unsigned SIZE = WIDTH + 6;
  localparam int unsigned OFFSET = 4 * (2 ** WIDTH) / 9 + 2;
  localparam logic [WIDTH-1:0] TOP = '1;

  logic signed [SIZE-1:0] delta;
  logic [SIZE-1:0]        value;
  logic [SIZE-1:0]        quotient;
  logic signed [SIZE-1:0] moved;

  assign delta = $signed(SIZE'(sink_to)) - $signed(SIZE'(sink_from));
  assign value = $unsigned(delta <<< 2) + SIZE'(remainder_from) + SIZE'(9 * OFFSET);
  assign quotient = value / SIZE'(9);
  assign remainder_to = 4'(value % SIZE'(9));
  assign moved = $signed(SIZE'(modulation_from)) + $signed(quotient) - $signed(SIZE'(OFFSET));

  always_comb begin
    if (moved < 0) modulation_to = '0;
    else if (moved > $signed(SIZE'(TOP))) modulation_to = TOP;
    else modulation_to = WIDTH'(moved);
  end

endmodule
