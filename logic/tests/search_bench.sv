// Tap search bench
//
// Drives the tap search with a stub eye: at each feedback code the samples
// decided +1 spread evenly over 16 codes from a known lowest code m, those
// decided -1 over 16 codes down from a known highest code M, so the eye
// figure must read m - M within one code. The error slicer answers two
// words late, as the DAC code register and the word capture make it.
// Checks the figure, the choice with the best code first and last, a
// pinned feed-forward code losing to a free one of the same eye and
// winning when clearly better, a code with no +1 decisions scoring as
// shut, and the codes that the search loads, the
// chosen one last, with the fine pass clipped at the feedback limit and
// reaching both sides of the best coarse code.
module search_bench;
  logic         clock = 1'b0;
  logic         reset_n = 1'b1;
  logic         restart = 1'b0;
  logic         start = 1'b0;
  logic [4:0]   feedback_limit = 5'd8;
  logic [4:0]   search_step = 5'd4;
  logic [4:0]   search_fine = 5'd0;
  logic [4:0]   feedforward_code = 5'd12;
  logic [255:0] gray_bits = '0;
  logic [15:0]  error_bits = '0;
  logic         tracking, edge_active, coarse, load, done, timed_out;
  logic signed [7:0]  edge_level;
  logic [4:0]   feedforward_load, feedback_load, chosen_feedforward, chosen_feedback;
  logic signed [15:0] best_figure;
  int passed = 0;
  int failed = 0;

  delquar_tap_search search (.clock, .reset_n, .restart, .start, .feedback_limit, .search_step,
    .search_fine, .settle_words(16'd4), .edge_words(16'd48), .edge_average(4'd5),
    .edge_share(8'd31), .drain_words(8'd0), .feedforward_preset(5'd16), .feedforward_code,
    .upper_inner(8'sd40), .lower_inner(-8'sd40), .gray_bits, .error_bits, .tracking,
    .edge_active, .edge_level, .coarse, .load, .feedforward_load, .feedback_load, .done,
    .timed_out, .chosen_feedforward, .chosen_feedback, .best_figure);

  always #4000 clock = ~clock;

  // Stub eye of each feedback code
  int  lowest [32];       // m, lowest code of the +1 samples
  int  highest [32];      // M, highest code of the -1 samples
  bit  pinned [32];       // the feed-forward code ends on 31
  bit  missing [32];      // no symbol is decided +1
  int  current = 0;
  int  sample = 0;
  int  loaded [$];
  logic signed [7:0] level_seen [2];

  // Gray pairs: 11 for +1, 01 for -1, 10 for +3
  always @(posedge clock) begin
    if (load) begin
      current <= int'(feedback_load);
      loaded.push_back(int'(feedback_load));
    end
    feedforward_code <= pinned[current] ? 5'd31 : 5'd12;
    // The error slicer answers at the level of two words before
    level_seen[1] <= level_seen[0];
    level_seen[0] <= edge_level;
  end

  always @(negedge clock) begin
    gray_bits = '0;
    for (int word = 0; word < 2; word++)
      for (int position = 0; position < 8; position++) begin
        int symbol, value, bit_index;
        bit_index = 8 * word + position;
        symbol = 64 * word + 8 * position + 1;
        if (position % 2 == 0) begin
          value = lowest[current] + sample % 16;
          gray_bits[2*symbol +: 2] = missing[current] ? 2'b01 : 2'b11;
          // Bit order: MSB in bit 2p, LSB in bit 2p + 1
          gray_bits[2*symbol] = 1'b1;
          gray_bits[2*symbol+1] = !missing[current];
        end else begin
          value = highest[current] - sample % 16;
          gray_bits[2*symbol] = 1'b0;
          gray_bits[2*symbol+1] = 1'b1;
        end
        error_bits[bit_index] = (value > int'(level_seen[1]));
        sample += 7;
      end
  end

  // Codes searched, as text
  function automatic string searched_codes();
    string text;
    text = "";
    foreach (loaded[index]) text = {text, $sformatf("%0d ", loaded[index])};
    return text;
  endfunction

  task automatic result(string name, bit ok);
    if (ok) passed++;
    else failed++;
    $display("%s: %s", name, ok ? "pass" : "FAIL");
  endtask

  task automatic set_eye(int code, int eye, bit pin, bit absent);
    lowest[code] = eye / 2;
    highest[code] = eye / 2 - eye;
    pinned[code] = pin;
    missing[code] = absent;
  endtask

  // Run one search to done, at most 20,000 words
  task automatic search_once(string name, int expected_code, int expected_eye);
    int words;
    real figure_codes;
    loaded = {};
    @(negedge clock);
    restart = 1'b1;
    @(negedge clock);
    restart = 1'b0;
    start = 1'b1;
    @(negedge clock);
    start = 1'b0;
    words = 0;
    while (!done && !timed_out && words < 20000) begin
      @(negedge clock);
      words++;
    end
    figure_codes = real'(best_figure) / 16.0;
    $display("  %s: loaded %s, chose %0d with figure %.2f codes after %0d words", name, searched_codes(),
             chosen_feedback, figure_codes, words);
    result($sformatf("%s: chose %0d, expected %0d", name, chosen_feedback, expected_code),
           done && !timed_out && int'(chosen_feedback) == expected_code);
    if (expected_eye > -1000)
      result($sformatf("%s: figure %.2f codes, eye %0d", name, figure_codes, expected_eye),
             (figure_codes - real'(expected_eye)) ** 2 <= 1.0);
  endtask

  initial begin
    for (int code = 0; code < 32; code++) set_eye(code, 20, 1'b0, 1'b0);
    #1000 reset_n = 1'b0;
    repeat (2) @(posedge clock);
    #100 reset_n = 1'b1;

    $display("search bench: the best code first, then last");
    set_eye(0, 50, 0, 0); set_eye(4, 40, 0, 0); set_eye(8, 30, 0, 0);
    search_once("best first", 0, 50);
    set_eye(0, 30, 0, 0); set_eye(4, 40, 0, 0); set_eye(8, 50, 0, 0);
    search_once("best last", 8, 50);
    result($sformatf("codes loaded %s", searched_codes()), searched_codes() == "0 4 8 8 ");

    $display("search bench: a pinned feed-forward code, a missing +1 decision");
    set_eye(0, 30, 0, 0); set_eye(4, 40, 1, 0); set_eye(8, 40, 0, 0);
    search_once("pinned and free alike", 8, 40);
    set_eye(0, 30, 0, 0); set_eye(4, 60, 1, 0); set_eye(8, 40, 0, 0);
    search_once("pinned clearly better", 4, 60);
    set_eye(0, 30, 0, 0); set_eye(4, 40, 0, 0); set_eye(8, 60, 0, 1);
    search_once("missing +1 on the best", 4, 40);
    set_eye(0, 30, 0, 1); set_eye(4, 40, 0, 1); set_eye(8, 60, 0, 1);
    search_once("missing +1 everywhere", 0, -1000);
    result($sformatf("missing everywhere: figure %0d, the shut score", best_figure), best_figure == -16'sd32768);

    $display("search bench: fine pass");
    search_fine = 5'd2;
    for (int code = 0; code < 32; code++) set_eye(code, 20 + 2 * code, 0, 0);
    search_once("fine pass at the limit", 8, 36);
    result($sformatf("codes loaded %s", searched_codes()), searched_codes() == "0 4 8 6 7 8 ");
    feedback_limit = 5'd31;
    for (int code = 0; code < 32; code++) set_eye(code, 60 - 2 * (code - 5) * (code - 5), 0, 0);
    search_once("fine pass below the best coarse code", 5, 60);
    result($sformatf("codes loaded %s", searched_codes()),
           searched_codes() == "0 4 8 12 16 20 24 28 2 3 5 6 5 ");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "search bench failed");
    $finish;
  end
endmodule
