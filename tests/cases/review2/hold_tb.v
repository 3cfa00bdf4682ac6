// Level hold checks on dual-edge flop models, old and repaired sequences
`timescale 1us/1ns

module hold_tb;
  localparam real HOLD_LEVEL = 1000.0;
  localparam real SETUP = 1.0;
  localparam real HOLD = 1.0;
  localparam MODELS = 6;

  reg ck, d;
  wire [MODELS-1:0] q;

  rise_flop rising (.ck(ck), .d(d), .q(q[0]));
  dual_edge_flop dual (.ck(ck), .d(d), .q(q[1]));
  dual_edge_flop #(.LEAK_PHASE("low"), .LEAK_TO_X(1)) low_to_x (.ck(ck), .d(d), .q(q[2]));
  dual_edge_flop #(.LEAK_PHASE("low"), .LEAK_TO_X(0)) low_flip (.ck(ck), .d(d), .q(q[3]));
  dual_edge_flop #(.LEAK_PHASE("high"), .LEAK_TO_X(1)) high_to_x (.ck(ck), .d(d), .q(q[4]));
  dual_edge_flop #(.LEAK_PHASE("high"), .LEAK_TO_X(0)) high_flip (.ck(ck), .d(d), .q(q[5]));

  reg [8*12-1:0] names [0:MODELS-1];
  reg [MODELS-1:0] old_pass, repaired_pass;
  integer value, model;

  task check(input integer expected, input [8*40-1:0] label, inout reg [MODELS-1:0] pass);
    begin
      $display("  %0s: expected %0d, q = %b (dff, dedff, low X, low flip, high X, high flip)",
               label, expected, {q[0], q[1], q[2], q[3], q[4], q[5]});
      for (model = 0; model < MODELS; model = model + 1)
        if (q[model] !== expected[0]) pass[model] = 0;
    end
  endtask

  initial begin
    names[0] = "dff"; names[1] = "dedff"; names[2] = "dedff low X";
    names[3] = "dedff lo flp"; names[4] = "dedff high X"; names[5] = "dedff hi flp";

    ck = 0;
    d = 0;
    #SETUP;

    // old sequence
    $display("old sequence: capture at rise, D = !v, CK high 1 ms, CK low 1 ms");
    old_pass = {MODELS{1'b1}};
    for (value = 0; value < 2; value = value + 1) begin
      d = value;
      #SETUP ck = 1;
      #HOLD d = !value;
      #HOLD_LEVEL check(value, "end of high", old_pass);
      ck = 0;
      #HOLD_LEVEL check(value, "end of low", old_pass);
    end

    // repaired sequence
    $display("repaired sequence: D = v before each edge, D = !v after hold");
    repaired_pass = {MODELS{1'b1}};
    for (value = 0; value < 2; value = value + 1) begin
      d = value;
      #SETUP ck = 1;
      #HOLD d = !value;
      #HOLD_LEVEL check(value, "end of high", repaired_pass);
      d = value;
      #SETUP ck = 0;
      #HOLD d = !value;
      #HOLD_LEVEL check(value, "end of low", repaired_pass);
    end

    $display("model          old       repaired");
    for (model = 0; model < MODELS; model = model + 1)
      $display("%-12s   %-8s  %-8s", names[model],
               old_pass[model] ? "pass" : "FAIL", repaired_pass[model] ? "pass" : "FAIL");
    $finish;
  end
endmodule
