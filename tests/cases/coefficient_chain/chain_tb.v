// Which 8-bit words a serially loaded coefficient chain holds with the clock stopped
`timescale 1ns/1ps

// gcs_dedff_1 as a serial-input stage ahead of eight rising-edge bits
module staged_chain (input ck, input serial_in, output [7:0] word);
  wire staged;
  gcs_dedff_1 stage (.CK(ck), .D(serial_in), .Q(staged));
  gcs_dff2_1 bits_1_0 (.CK(ck), .D0(staged), .D1(word[0]), .Q0(word[0]), .Q1(word[1]));
  gcs_dff2_1 bits_3_2 (.CK(ck), .D0(word[1]), .D1(word[2]), .Q0(word[2]), .Q1(word[3]));
  gcs_dff2_1 bits_5_4 (.CK(ck), .D0(word[3]), .D1(word[4]), .Q0(word[4]), .Q1(word[5]));
  gcs_dff2_1 bits_7_6 (.CK(ck), .D0(word[5]), .D1(word[6]), .Q0(word[6]), .Q1(word[7]));
endmodule

// the arrangement the review rejected: gcs_dedff_1 as bit 3 inside the chain
module mixed_chain (input ck, input serial_in, output [7:0] word);
  gcs_dff2_1 bits_1_0 (.CK(ck), .D0(serial_in), .D1(word[0]), .Q0(word[0]), .Q1(word[1]));
  gcs_dff_1 bit_2 (.CK(ck), .D(word[1]), .Q(word[2]));
  gcs_dedff_1 bit_3 (.CK(ck), .D(word[2]), .Q(word[3]));
  gcs_dff2_1 bits_5_4 (.CK(ck), .D0(word[3]), .D1(word[4]), .Q0(word[4]), .Q1(word[5]));
  gcs_dff2_1 bits_7_6 (.CK(ck), .D0(word[5]), .D1(word[6]), .Q0(word[6]), .Q1(word[7]));
endmodule

module chain_tb;
  localparam CYCLES = 10;
  localparam HALF = 50;

  reg ck = 0;
  reg serial_in = 0;
  wire [7:0] staged_word, mixed_word;
  staged_chain staged (.ck(ck), .serial_in(serial_in), .word(staged_word));
  mixed_chain mixed (.ck(ck), .serial_in(serial_in), .word(mixed_word));

  reg staged_high [0:255], staged_low [0:255], mixed_high [0:255], mixed_low [0:255];
  integer inputs, step, word, unknown;
  integer staged_high_count, staged_low_count, mixed_high_count, mixed_low_count;

  // Every sequence of CYCLES serial bits reaches every state, since a word depends only on
  // the last bits shifted in. The serial input changes just after each rising edge. Each
  // sequence ends with the clock stopped high, then stopped low.
  initial begin
    unknown = 0;
    for (word = 0; word < 256; word = word + 1) begin
      staged_high[word] = 0; staged_low[word] = 0; mixed_high[word] = 0; mixed_low[word] = 0;
    end
    for (inputs = 0; inputs < (1 << CYCLES); inputs = inputs + 1) begin
      for (step = 0; step < CYCLES; step = step + 1) begin
        #HALF ck = 1;
        #1 serial_in = inputs[step];
        #(HALF - 1) ck = 0;
      end
      #HALF ck = 1;
      #(10 * HALF);
      staged_high[staged_word] = 1;
      mixed_high[mixed_word] = 1;
      if (^{staged_word, mixed_word} === 1'bx) unknown = unknown + 1;
      ck = 0;
      #(10 * HALF);
      staged_low[staged_word] = 1;
      mixed_low[mixed_word] = 1;
      if (^{staged_word, mixed_word} === 1'bx) unknown = unknown + 1;
    end
    staged_high_count = 0; staged_low_count = 0; mixed_high_count = 0; mixed_low_count = 0;
    for (word = 0; word < 256; word = word + 1) begin
      staged_high_count = staged_high_count + staged_high[word];
      staged_low_count = staged_low_count + staged_low[word];
      mixed_high_count = mixed_high_count + mixed_high[word];
      mixed_low_count = mixed_low_count + mixed_low[word];
    end
    $display("RESULT staged high %0d low %0d", staged_high_count, staged_low_count);
    $display("RESULT mixed high %0d low %0d", mixed_high_count, mixed_low_count);
    $display("RESULT unknown %0d", unknown);
    $finish;
  end
endmodule
