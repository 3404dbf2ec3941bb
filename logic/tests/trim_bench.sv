// Offset trim bench
//
// Seven slicers switch at known points between codes, with a Gaussian
// noise of 0.4 code on every sample; slicer k answers 1 when its point
// lies above its code. The trim must end within 0.6 code of every point,
// so the last choice between the odd and the even code works, and a point
// beyond the DAC range must end in failure.
module trim_bench;
  import delquar_lines::*;
  logic            clock = 1'b0;
  logic            reset_n = 1'b1;
  logic            restart = 1'b0;
  logic            start = 1'b0;
  logic [383:0]    data_word = '0;
  logic [15:0]     error_word = '0;
  logic [6:0][8:0] codes;
  logic            done, failed;
  int passed = 0;
  int failed_count = 0;
  int seed = 17;

  delquar_offset_trim trim (.clock, .reset_n, .restart, .start, .drain_words(8'd2), .trim_words(8'd32),
    .data_word, .error_word, .codes, .done, .failed);

  always #4000 clock = ~clock;

  real points [7] = '{10.3, -20.7, 0.55, 57.2, -88.4, 3.9, -6.45};

  function automatic logic decision(int slicer);
    real noise;
    noise = 0.4 * real'($dist_normal(seed, 0, 1000)) / 1000.0;
    return points[slicer] + noise > real'($signed(codes[slicer]));
  endfunction

  // Slot 0 of each data slicer in both words, and the error samples
  always @(negedge clock) begin
    data_word = '0;
    for (int slicer = 0; slicer < 6; slicer++)
      for (int word = 0; word < 2; word++)
        for (int position = 0; position < 8; position++)
          data_word[DATA_LINES*word + line_index(slicer, 0, position)] = decision(slicer);
    for (int bit_index = 0; bit_index < 16; bit_index++) error_word[bit_index] = decision(6);
  end

  task automatic result(string name, bit ok);
    if (ok) passed++;
    else failed_count++;
    $display("%s: %s", name, ok ? "pass" : "FAIL");
  endtask

  task automatic run_trim();
    int words;
    @(negedge clock);
    start = 1'b1;
    @(negedge clock);
    start = 1'b0;
    words = 0;
    while (!done && words < 2000) begin
      @(negedge clock);
      words++;
    end
    $display("  trim done after %0d words", words);
  endtask

  initial begin
    #1000 reset_n = 1'b0;
    repeat (2) @(posedge clock);
    #100 reset_n = 1'b1;
    $display("trim bench: seven switching points between codes, 0.4 code of noise");
    run_trim();
    result($sformatf("done %b, failed %b", done, failed), done && !failed);
    for (int slicer = 0; slicer < 7; slicer++)
      result($sformatf("slicer %0d: code %0d for a point at %.2f", slicer, $signed(codes[slicer]), points[slicer]),
             (real'($signed(codes[slicer])) - points[slicer]) ** 2 <= 0.36);
    $display("trim bench: a point beyond the range");
    points[4] = -140.0;
    run_trim();
    result($sformatf("done %b, failed %b, code %0d", done, failed, $signed(codes[4])), done && failed);
    $display("%0d passed, %0d failed", passed, failed_count);
    if (failed_count != 0) $fatal(1, "trim bench failed");
    $finish;
  end
endmodule
