// A four-bit shift register for Yosys to map onto the library's flops (written for the tests).
module shift (clk, d, q);
  input clk, d;
  output q;
  reg [3:0] r;
  always @(posedge clk) r <= {r[2:0], d};
  assign q = r[3];
endmodule
