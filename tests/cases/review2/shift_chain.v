// Serial-load chains mixing rising-edge and dual-edge bits
`timescale 1us/1ns

module mixed_chain #(parameter WIDTH = 8, parameter DUAL_BIT = 3)
  (input ck, input serial_in, output [WIDTH-1:0] word);
  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : bit_stage
      wire d = (i == 0) ? serial_in : word[i-1];
      if (i == DUAL_BIT)
        dual_edge_flop flop (.ck(ck), .d(d), .q(word[i]));
      else
        rise_flop flop (.ck(ck), .d(d), .q(word[i]));
    end
  endgenerate
endmodule

// Dual-edge flop only as a serial-input stage ahead of the held word
module staged_chain #(parameter WIDTH = 8)
  (input ck, input serial_in, output [WIDTH-1:0] word);
  wire staged;
  dual_edge_flop input_stage (.ck(ck), .d(serial_in), .q(staged));
  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : bit_stage
      rise_flop flop (.ck(ck), .d(i == 0 ? staged : word[i-1]), .q(word[i]));
    end
  endgenerate
endmodule
