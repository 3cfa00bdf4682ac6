// Which words each chain can hold with the clock stopped low or high
`timescale 1us/1ns

module shift_chain_tb;
  localparam WIDTH = 8;
  localparam CYCLES = WIDTH + 2;
  localparam HALF = 5;

  reg ck = 0;
  reg serial_in = 0;
  wire [WIDTH-1:0] mixed_word, staged_word;

  mixed_chain #(.WIDTH(WIDTH), .DUAL_BIT(3)) mixed (.ck(ck), .serial_in(serial_in), .word(mixed_word));
  staged_chain #(.WIDTH(WIDTH)) staged (.ck(ck), .serial_in(serial_in), .word(staged_word));

  reg mixed_low [0:255], mixed_high [0:255];
  reg staged_low [0:255], staged_high [0:255];
  integer inputs, step, word, count;
  integer mixed_low_count, mixed_high_count, mixed_both_count;
  integer staged_low_count, staged_high_count, staged_both_count;
  integer low_rule_broken, high_rule_broken, alternating_held;

  // words seen just before each falling edge
  reg [WIDTH-1:0] high_word_mixed, high_word_staged;
  always @(posedge ck) begin
    #(HALF / 2);
    high_word_mixed = mixed_word;
    high_word_staged = staged_word;
  end

  // Every serial input sequence of CYCLES bits covers every state the chain
  // can reach, since the state depends only on the last WIDTH inputs. Each
  // sequence ends with one clock-high stop and one clock-low stop.
  initial begin
    for (word = 0; word < 256; word = word + 1) begin
      mixed_low[word] = 0; mixed_high[word] = 0;
      staged_low[word] = 0; staged_high[word] = 0;
    end
    for (inputs = 0; inputs < (1 << CYCLES); inputs = inputs + 1) begin
      for (step = 0; step < CYCLES; step = step + 1) begin
        serial_in = inputs[step];
        #HALF ck = 1;
        #HALF ck = 0;
        #HALF;
      end
      mixed_high[high_word_mixed] = 1;
      staged_high[high_word_staged] = 1;
      mixed_low[mixed_word] = 1;
      staged_low[staged_word] = 1;
      if (^mixed_word === 1'bx || ^staged_word === 1'bx) $display("unknown word after inputs %0d", inputs);
    end

    mixed_low_count = 0; mixed_high_count = 0; mixed_both_count = 0;
    staged_low_count = 0; staged_high_count = 0; staged_both_count = 0;
    low_rule_broken = 0; high_rule_broken = 0; alternating_held = 0;
    for (word = 0; word < 256; word = word + 1) begin
      mixed_low_count = mixed_low_count + mixed_low[word];
      mixed_high_count = mixed_high_count + mixed_high[word];
      mixed_both_count = mixed_both_count + (mixed_low[word] & mixed_high[word]);
      staged_low_count = staged_low_count + staged_low[word];
      staged_high_count = staged_high_count + staged_high[word];
      staged_both_count = staged_both_count + (staged_low[word] & staged_high[word]);
      if (mixed_low[word] && word[3] != word[2]) low_rule_broken = low_rule_broken + 1;
      if (mixed_high[word] && word[3] != word[4]) high_rule_broken = high_rule_broken + 1;
      if ((mixed_low[word] || mixed_high[word]) && word[4:2] == 3'b010) alternating_held = alternating_held + 1;
      if ((mixed_low[word] || mixed_high[word]) && word[4:2] == 3'b101) alternating_held = alternating_held + 1;
    end

    $display("mixed chain, dual-edge bit 3");
    $display("  held at clock low:  %0d of 256", mixed_low_count);
    $display("  held at clock high: %0d of 256", mixed_high_count);
    $display("  held at both:       %0d of 256", mixed_both_count);
    $display("  low-held words with bit3 != bit2:  %0d", low_rule_broken);
    $display("  high-held words with bit3 != bit4: %0d", high_rule_broken);
    $display("  words held with bits 4:2 = 010 or 101: %0d", alternating_held);
    $display("staged chain, dual-edge input stage");
    $display("  held at clock low:  %0d of 256", staged_low_count);
    $display("  held at clock high: %0d of 256", staged_high_count);
    $display("  held at both:       %0d of 256", staged_both_count);
    $display("missing in mixed chain at low stop:");
    count = 0;
    for (word = 0; word < 256; word = word + 1)
      if (!mixed_low[word] && count < 8) begin
        $display("  %b", word[7:0]);
        count = count + 1;
      end
    if (mixed_low_count == 128 && mixed_high_count == 128 && low_rule_broken == 0
        && high_rule_broken == 0 && alternating_held == 0 && staged_both_count == 256)
      $display("RESULT claim holds, fix holds every word");
    else
      $display("RESULT claim does not hold as stated");
    $finish;
  end
endmodule
