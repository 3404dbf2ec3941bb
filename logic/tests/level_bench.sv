// Level loop bench
//
// Drives the level loop with error samples of four known levels between
// codes, 40.3, 13.6, -13.2 and -39.7 codes, each with a Gaussian noise of
// half a code, seen by an error slicer at the loop's dithered code seven
// words late (drain_words 5 and the loop's own two). After settling, each
// quarter-code level must sit within 0.3 code of its true level and the
// thresholds module must put the data targets at the midpoints. Also
// checks that the loop settles and that a frozen loop holds.
module level_bench;
  logic         clock = 1'b0;
  logic         reset_n = 1'b1;
  logic         load = 1'b0;
  logic         enable = 1'b0;
  logic [255:0] gray_bits = '0;
  logic [15:0]  error_bits = '0;
  logic [3:0][7:0] levels;
  logic [3:0][9:0] fine_levels;
  logic signed [7:0] tracked_code;
  logic [15:0]  usable;
  logic         settled;
  logic [55:0]  dac_codes;
  logic signed [7:0] centre, half_span;
  int passed = 0;
  int failed = 0;
  int seed = 11;

  delquar_level_loop level_loop (.clock, .reset_n, .load, .coarse(1'b0), .start_level(8'sd64), .enable,
    .average(8'd32), .phase_words(8'd32), .drain_words(8'd5), .gray_bits, .error_bits, .levels,
    .fine_levels, .tracked_code, .usable, .settled);

  delquar_thresholds thresholds (.clock, .reset_n, .calibrate(1'b0), .levels(fine_levels),
    .error_level(tracked_code), .offsets('0), .dac_codes, .centre, .half_span);

  always #4000 clock = ~clock;

  real true_level [4] = '{40.3, 13.6, -13.2, -39.7};
  logic signed [7:0] applied [7];

  // Gray pairs of +3, +1, -1, -3: 10, 11, 01, 00 (MSB in bit 2p)
  function automatic logic [1:0] gray(int index);
    case (index)
      0: return 2'b01;
      1: return 2'b11;
      2: return 2'b10;
      default: return 2'b00;
    endcase
  endfunction

  // Each word: four samples of each level at the error positions
  always @(negedge clock) begin
    gray_bits = '0;
    for (int word = 0; word < 2; word++)
      for (int position = 0; position < 8; position++) begin
        int index, symbol;
        real sample;
        index = (8 * word + position) % 4;
        symbol = 64 * word + 8 * position + 1;
        gray_bits[2*symbol +: 2] = gray(index);
        sample = true_level[index] + 0.5 * real'($dist_normal(seed, 0, 1000)) / 1000.0;
        error_bits[8*word+position] = sample > real'(applied[6]);
      end
  end

  // The error slicer's code reaches the samples seven words late
  always @(posedge clock) begin
    for (int n = 6; n > 0; n--) applied[n] <= applied[n-1];
    applied[0] <= tracked_code;
  end

  task automatic result(string name, bit ok);
    if (ok) passed++;
    else failed++;
    $display("%s: %s", name, ok ? "pass" : "FAIL");
  endtask

  function automatic real dac_value(int slicer);
    logic [7:0] code;
    code = dac_codes[8*slicer +: 8];
    return code[7] ? real'(code[6:0]) : -real'(code[6:0]);
  endfunction

  initial begin
    real average [4];
    for (int n = 0; n < 7; n++) applied[n] = '0;
    #1000 reset_n = 1'b0;
    repeat (2) @(posedge clock);
    #100 reset_n = 1'b1;
    @(negedge clock);
    load = 1'b1;
    @(negedge clock);
    load = 1'b0;
    enable = 1'b1;
    $display("level bench: four levels between codes, half a code of noise");
    repeat (6000) @(negedge clock);
    result($sformatf("settled %b after 6000 words", settled), settled);
    // Average the quarter-code levels over 4000 words
    average = '{0.0, 0.0, 0.0, 0.0};
    for (int word = 0; word < 4000; word++) begin
      @(negedge clock);
      for (int index = 0; index < 4; index++) average[index] += real'($signed(fine_levels[index])) / 4.0;
    end
    for (int index = 0; index < 4; index++) begin
      average[index] /= 4000.0;
      result($sformatf("level %0d: %.2f codes against %.2f, register code %0d", index, average[index],
                       true_level[index], $signed(levels[index])),
             (average[index] - true_level[index]) ** 2 <= 0.09);
    end
    // Data targets at the midpoints, to the nearest code
    for (int slicer = 0; slicer < 3; slicer++) begin
      real expected;
      expected = (real'($signed(fine_levels[2 - slicer])) + real'($signed(fine_levels[3 - slicer]))) / 8.0;
      result($sformatf("slicer %0d at code %.0f, midpoint of its levels %.2f codes", slicer, dac_value(slicer),
                       expected), (dac_value(slicer) - expected) ** 2 <= 0.25);
    end
    // Frozen
    begin
      logic [3:0][9:0] kept;
      enable = 1'b0;
      kept = fine_levels;
      repeat (500) @(negedge clock);
      result("frozen: levels held for 500 words", fine_levels == kept);
    end
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "level bench failed");
    $finish;
  end
endmodule
