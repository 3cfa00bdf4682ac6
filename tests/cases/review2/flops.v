// Behavioural flop models for the shift-chain and hold checks
`timescale 1us/1ns

module rise_flop (input ck, input d, output reg q);
  always @(posedge ck) q <= d;
endmodule

// Two latches on opposite clock levels and an output mux on CK, as in
// gcs_dedff_1. LEAK_PHASE selects a faulty cell whose holding latch loses
// its value RETENTION after the edge: "low" while CK is low, "high" while
// CK is high. LEAK_TO_X chooses X over a flipped value.
module dual_edge_flop #(
  parameter LEAK_PHASE = "none",
  parameter LEAK_TO_X = 0,
  parameter real RETENTION = 100.0
) (input ck, input d, output q);
  reg high_latch, low_latch;
  integer edge_count = 0;
  integer low_expiry = -1, high_expiry = -1;

  always @* if (ck) high_latch = d;
  always @* if (!ck) low_latch = d;
  assign q = ck ? low_latch : high_latch;

  // retention faults
  always @(ck) begin
    edge_count = edge_count + 1;
    if (ck === 1'b0 && LEAK_PHASE == "low") low_expiry <= #(RETENTION) edge_count;
    if (ck === 1'b1 && LEAK_PHASE == "high") high_expiry <= #(RETENTION) edge_count;
  end

  always @(low_expiry)
    if (low_expiry == edge_count && !ck)
      high_latch = LEAK_TO_X ? 1'bx : ~high_latch;
  always @(high_expiry)
    if (high_expiry == edge_count && ck)
      low_latch = LEAK_TO_X ? 1'bx : ~low_latch;
endmodule
