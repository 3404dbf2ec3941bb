// PRBS7 checker bench
//
// Feeds a PRBS7 stream (b[k] = b[k-6] xor b[k-7] from all ones) through the
// aligner into the checker from several start phases, and checks lock, a
// zero count on a clean stream, and an exact count with planted bit errors.
module prbs_bench;
  logic         clock = 1'b0;
  logic         reset_n = 1'b1;
  logic         restart = 1'b0;
  logic         run = 1'b0;
  logic         count_enable = 1'b0;
  logic         clear_count = 1'b0;
  logic [255:0] gray_bits = '0;
  logic [255:0] aligned_bits;
  logic [6:0]   rotation;
  logic         slip;
  logic         locked;
  logic [15:0]  error_count;
  logic [8:0]   mismatches;
  int passed = 0;
  int failed = 0;

  delquar_aligner aligner (.clock, .reset_n, .restart, .slip, .gray_bits,
                           .aligned_bits, .rotation);
  delquar_prbs_checker checker_under_test (.clock, .reset_n, .run, .count_enable, .clear_count,
                                           .aligned_bits, .slip, .locked, .error_count, .mismatches);

  always #4000 clock = ~clock;

  // One period of the pattern
  logic pattern [127];
  initial begin
    logic [6:0] history;
    history = 7'h7f;  // newest in bit 0
    for (int k = 0; k < 127; k++) begin
      pattern[k] = history[5] ^ history[6];
      history = {history[5:0], pattern[k]};
    end
  end

  // Stream position and bits to flip in the next words
  longint position = 0;
  int     flips [$];   // stream positions

  // Drive the next word after each rising edge
  task automatic next_word();
    @(posedge clock);
    #100;
    for (int k = 0; k < 256; k++) begin
      longint bit_index;
      bit_index = position + k;
      gray_bits[k] = pattern[bit_index % 127];
      foreach (flips[n]) if (flips[n] == bit_index) gray_bits[k] = ~gray_bits[k];
    end
    position += 256;
  endtask

  task automatic result(string name, bit ok);
    if (ok) passed++;
    else failed++;
    $display("%s: %s", name, ok ? "pass" : "FAIL");
  endtask

  initial begin
    int words;
    #1000 reset_n = 1'b0;
    repeat (2) @(posedge clock);
    #100 reset_n = 1'b1;
    for (int trial = 0; trial < 3; trial++) begin
      int start;
      start = 37 * trial + 5;
      position = start;
      flips.delete();
      $display("prbs bench: start phase %0d", start);
      // Restart hunting
      run = 1'b0;
      restart = 1'b1;
      next_word();
      restart = 1'b0;
      clear_count = 1'b1;
      next_word();
      clear_count = 1'b0;
      run = 1'b1;
      words = 0;
      while (!locked && words < 1000) begin
        next_word();
        words++;
      end
      result($sformatf("lock from phase %0d within %0d words (rotation %0d)", start, words, rotation),
             locked && words <= 5 * 128 + 8);
      // Clean stream
      count_enable = 1'b1;
      repeat (200) next_word();
      result($sformatf("clean stream, 200 words: count %0d", error_count), locked && error_count == 0);
      // Planted errors: two in one word, one on each side of a word boundary, one alone
      begin
        longint base;
        base = position + 256 * 10;
        flips.push_back(base + 3);
        flips.push_back(base + 200);
        flips.push_back(base + 256 * 5 + 255);
        flips.push_back(base + 256 * 6);
        flips.push_back(base + 256 * 40 + 17 + trial);
        flips.push_back(base + 256 * 41 + 1);
        flips.push_back(base + 256 * 41 + 2);
      end
      repeat (80) next_word();
      result($sformatf("7 planted errors: count %0d", error_count), locked && error_count == 7);
      // Nothing counted with counting off
      count_enable = 1'b0;
      flips.push_back(position + 256 * 3 + 9);
      repeat (10) next_word();
      result($sformatf("count held with counting off: count %0d", error_count), error_count == 7);
      count_enable = 1'b0;
    end
    // Clear
    clear_count = 1'b1;
    next_word();
    clear_count = 1'b0;
    next_word();
    result("count cleared", error_count == 0);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "prbs bench failed");
    $finish;
  end
endmodule
