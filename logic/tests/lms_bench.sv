// Tap loop bench
//
// Checks the sign of the feed-forward step for every combination of error
// sign and decision history. In tap values a <- a - mu sign(e) sign(d[k-1]);
// code c is tap value -0.5 c/31, so the feed-forward code rises when
// sign(e) sign(d[k-1]) > 0. The feedback code holds whatever the samples
// say. Also checks that a pinned tap never counts as settled while two
// turns do, the frozen loop and the load. Before it has settled the tap
// steps at a quarter of average (8 here), at most once a word.
module lms_bench;
  logic         clock = 1'b0;
  logic         reset_n = 1'b1;
  logic         load = 1'b0;
  logic [4:0]   feedforward_load = 5'd16;
  logic [4:0]   feedback_load = 5'd16;
  logic         enable = 1'b0;
  logic [255:0] gray_bits = '0;
  logic [15:0]  error_bits = '0;
  logic [15:0]  usable = '0;
  logic [4:0]   feedforward_code;
  logic [4:0]   feedback_code;
  logic         settled;
  int passed = 0;
  int failed = 0;

  delquar_tap_loop tap_loop (.clock, .reset_n, .load, .feedforward_load, .feedback_load, .enable,
    .average(8'd32), .gray_bits, .error_bits, .usable, .feedforward_code, .feedback_code, .settled);

  always #4000 clock = ~clock;

  // Gray pair of a symbol, MSB in the lower bit
  function automatic logic [1:0] gray(int symbol);
    case (symbol)
      -3: return 2'b00;
      -1: return 2'b10;
      1: return 2'b11;
      default: return 2'b01;
    endcase
  endfunction

  // Words whose error samples (positions 64w + 8i + 1) see e, d[k-1] and d[k-2]
  task automatic set_history(int error_sign, int previous_one, int previous_two, logic [15:0] mask);
    gray_bits = '0;
    for (int word = 0; word < 2; word++)
      for (int position = 0; position < 8; position++) begin
        int symbol;
        symbol = 64 * word + 8 * position + 1;
        gray_bits[2*symbol +: 2] = gray(error_sign > 0 ? 3 : -3);
        gray_bits[2*(symbol-1) +: 2] = gray(previous_one > 0 ? 1 : -3);
        if (symbol >= 2) gray_bits[2*(symbol-2) +: 2] = gray(previous_two > 0 ? 3 : -1);
      end
    error_bits = {16{error_sign > 0}};
    usable = mask;
  endtask

  task automatic start_codes(logic [4:0] feedforward, logic [4:0] feedback);
    @(negedge clock);
    enable = 1'b0;
    feedforward_load = feedforward;
    feedback_load = feedback;
    load = 1'b1;
    @(negedge clock);
    load = 1'b0;
  endtask

  // Enable for some words of samples, and one more word in which the last
  // word's counts are applied
  task automatic run_words(int words);
    logic [15:0] mask;
    enable = 1'b1;
    repeat (words) @(negedge clock);
    mask = usable;
    usable = '0;
    @(negedge clock);
    enable = 1'b0;
    usable = mask;
  endtask

  task automatic result(string name, bit ok);
    if (ok) passed++;
    else failed++;
    $display("%s: %s", name, ok ? "pass" : "FAIL");
  endtask

  initial begin
    #1000 reset_n = 1'b0;
    repeat (2) @(posedge clock);
    #100 reset_n = 1'b1;
    $display("lms bench: step signs from codes (16, 16), 16 samples a word, one step a word");
    for (int error_sign = -1; error_sign <= 1; error_sign += 2)
      for (int one = -1; one <= 1; one += 2)
        for (int two = -1; two <= 1; two += 2) begin
          int feedforward_expected;
          start_codes(5'd16, 5'd16);
          set_history(error_sign, one, two, 16'hffff);
          // Four words, four steps
          run_words(4);
          feedforward_expected = 16 + 4 * error_sign * one;
          result($sformatf("e %0d, d[k-1] %0d, d[k-2] %0d: codes (%0d, %0d), expected (%0d, 16)",
                           error_sign, one, two, feedforward_code, feedback_code, feedforward_expected),
                 feedforward_code == 5'(feedforward_expected) && feedback_code == 5'd16);
        end
    // Position 1 alone: one sample a word, eight for a step, four steps
    start_codes(5'd16, 5'd16);
    set_history(1, -1, 1, 16'h0001);
    run_words(32);
    result($sformatf("position 1 alone: feed-forward code %0d, expected 12", feedforward_code),
           feedforward_code == 5'd12);
    $display("lms bench: rails, turns, freeze and load");
    // A tap pushed against its rail is not settled
    start_codes(5'd31, 5'd0);
    set_history(1, 1, 1, 16'hffff);
    run_words(8);
    result($sformatf("pinned at 31 for 8 words: codes (%0d, %0d), settled %b", feedforward_code,
                     feedback_code, settled),
           feedforward_code == 5'd31 && feedback_code == 5'd0 && !settled);
    start_codes(5'd0, 5'd31);
    set_history(-1, 1, 1, 16'hffff);
    run_words(8);
    result($sformatf("pinned at 0 for 8 words: codes (%0d, %0d), settled %b", feedforward_code,
                     feedback_code, settled),
           feedforward_code == 5'd0 && feedback_code == 5'd31 && !settled);
    // Two turns settle it: up, down, up
    start_codes(5'd16, 5'd5);
    set_history(1, 1, 1, 16'hffff);
    run_words(2);
    result($sformatf("no turn yet: code %0d, settled %b", feedforward_code, settled),
           feedforward_code == 5'd18 && !settled);
    set_history(-1, 1, 1, 16'hffff);
    run_words(1);
    set_history(1, 1, 1, 16'hffff);
    run_words(1);
    result($sformatf("two turns: code %0d, settled %b", feedforward_code, settled),
           feedforward_code == 5'd18 && settled);
    // Frozen
    start_codes(5'd10, 5'd20);
    set_history(1, 1, 1, 16'hffff);
    repeat (8) @(negedge clock);
    result($sformatf("frozen: codes (%0d, %0d)", feedforward_code, feedback_code),
           feedforward_code == 5'd10 && feedback_code == 5'd20);
    // Unusable samples move nothing
    set_history(1, 1, 1, 16'h0000);
    run_words(8);
    result($sformatf("no usable samples: codes (%0d, %0d)", feedforward_code, feedback_code),
           feedforward_code == 5'd10 && feedback_code == 5'd20);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "lms bench failed");
    $finish;
  end
endmodule
