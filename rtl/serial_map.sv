package serial_map;

  // ser_data bit that carries serial position p of a half-word; position 0 leaves first
  localparam int unsigned SER_BIT [32] = '{
     0,  8, 16, 24,  4, 12, 20, 28,
     2, 10, 18, 26,  6, 14, 22, 30,
     1,  9, 17, 25,  5, 13, 21, 29,
     3, 11, 19, 27,  7, 15, 23, 31
  };

  function automatic int unsigned ser_bit(input logic [4:0] position);
    return SER_BIT[position];
  endfunction

endpackage
