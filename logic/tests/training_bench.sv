// Training bench on a cursor lane
//
// A behavioural lane at symbol rate around the logic top: PRBS7 PAM4 from
// the transmitter with its outer levels compressed or not, a three-post-
// cursor channel, the IIR equaliser y[n] = x[n] + a x[n-1] + b y[n-1] at
// the logic's codes, seven slicers with their own offsets and noise on
// 2 mV DAC codes, the bias gate and a line latency, mapped to lines by the
// line table. The bench scores every code pair by the noiseless middle eye
// of this lane and judges the trained pair against the best. It checks the
// logic's own training end to end; the project's lane model, with the
// measured block responses, is the model's logic bench.
`timescale 1ps / 1ps
module training_bench;
  import delquar_lines::*;

  logic         clock250 = 1'b0;
  logic         clock;
  logic         reset_n = 1'b1;
  logic [191:0] data_lines = '0;
  logic [7:0]   error_lines = '0;
  logic [7:0]   address = '0;
  logic [15:0]  write_data = '0;
  logic         write_enable = 1'b0;
  logic [15:0]  read_data;
  logic [4:0]   feedforward_code;
  logic [4:0]   feedback_code;
  logic [3:0]   trim_code;
  logic [55:0]  dac_codes;
  logic         calibrate;
  logic         bias_enable;
  logic         ready;

  delquar_logic dut (.*);

  int passed = 0;
  int failed = 0;
  int seed = 5;

  // Lane settings of the running case
  real cursors [4] = '{1.0, 0.31, 0.11, 0.0};
  real amplitude_mv = 60.0;            // per unit symbol at the main cursor
  real slicer_offset_mv [7] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
  real twin_offset_mv = 0.0;           // at the slicers with calibrate high
  real datapath_offset_mv = 0.0;       // at the slicers on data
  real noise_mv = 1.0;
  real outer_level = 3.0;              // transmitted +3 and -3, compressed below 3
  int  bias_settle_words = 15;         // 250 MHz words after en rises
  localparam int LATENCY = 6;          // 250 MHz words from sampling to lines

  // Clocks: the 2:1 pairing starts in either phase
  initial clock = 1'($urandom(seed) & 1);
  always #2000 clock250 = ~clock250;
  always @(posedge clock250) clock <= ~clock;

  // PRBS7 pattern, b[k] = b[k-6] xor b[k-7] from all ones
  logic pattern [127];
  initial begin
    logic [6:0] history;
    history = 7'h7f;
    for (int k = 0; k < 127; k++) begin
      pattern[k] = history[5] ^ history[6];
      history = {history[5:0], pattern[k]};
    end
  end

  function automatic int transmitted(longint n);
    logic msb, lsb;
    msb = pattern[(2 * n) % 127];
    lsb = pattern[(2 * n + 1) % 127];
    case ({msb, lsb})
      2'b00: return -3;
      2'b01: return -1;
      2'b11: return 1;
      default: return 3;
    endcase
  endfunction

  function automatic real threshold_mv(int slicer);
    logic [7:0] code;
    code = dac_codes[8*slicer +: 8];
    return 2.0 * (code[7] ? real'(code[6:0]) : -real'(code[6:0]));
  endfunction

  // Lane state
  longint symbol_index = 0;
  real    x_history [3] = '{0.0, 0.0, 0.0};
  real    x_previous = 0.0, y_previous = 0.0;
  int     bias_words = 0;
  logic   last_phase1 [3] = '{1'b0, 1'b0, 1'b0};
  logic [199:0] pipeline [LATENCY];
  initial foreach (pipeline[n]) pipeline[n] = '0;

  initial symbol_index = longint'($urandom(seed) % 1000);

  // One 250 MHz word: 64 symbols through the lane
  always @(posedge clock250) begin
    logic decisions [64][3];
    logic errors [8];
    logic [199:0] word;
    real a, b;
    a = -0.5 * real'(feedforward_code) / 31.0;
    b = -0.5 * real'(feedback_code) / 31.0;
    if (!bias_enable) bias_words = 0;
    else if (bias_words < 1000) bias_words++;
    for (int p = 0; p < 64; p++) begin
      real x, y, input_mv;
      int s;
      real level;
      s = transmitted(symbol_index);
      level = (s == 3 || s == -3) ? real'(s) * outer_level / 3.0 : real'(s);
      x = amplitude_mv * (cursors[0] * level + cursors[1] * x_history[0] + cursors[2] * x_history[1]
                          + cursors[3] * x_history[2]);
      x_history[2] = x_history[1];
      x_history[1] = x_history[0];
      x_history[0] = level;
      y = x + a * x_previous + b * y_previous;
      x_previous = x;
      y_previous = y;
      input_mv = calibrate ? twin_offset_mv : y + datapath_offset_mv;
      for (int t = 0; t < 3; t++) begin
        int slicer;
        real noise;
        slicer = (p % 2 == 0) ? t : t + 3;
        noise = noise_mv * real'($dist_normal(seed, 0, 1000)) / 1000.0;
        decisions[p][t] = (bias_words > bias_settle_words)
                          && (input_mv + slicer_offset_mv[slicer] + noise > threshold_mv(slicer));
      end
      if (p % 8 == 0) begin
        real noise;
        noise = noise_mv * real'($dist_normal(seed, 0, 1000)) / 1000.0;
        errors[p/8] = (bias_words > bias_settle_words)
                      && (input_mv + slicer_offset_mv[6] + noise > threshold_mv(6));
      end
      symbol_index++;
    end
    // Lines by the table
    for (int line = 0; line < DATA_LINES; line++) begin
      int symbol;
      symbol = line_symbol(line);
      word[line] = (symbol < 0) ? last_phase1[line_slicer(line) - 3] : decisions[symbol][line_slicer(line) % 3];
    end
    for (int i = 0; i < 8; i++) word[192+i] = errors[error_symbol(i) / 8];
    for (int t = 0; t < 3; t++) last_phase1[t] = decisions[63][t];
    // Deliver after the latency
    data_lines <= #100 pipeline[LATENCY-1][191:0];
    error_lines <= #100 pipeline[LATENCY-1][199:192];
    for (int n = LATENCY - 1; n > 0; n--) pipeline[n] = pipeline[n-1];
    pipeline[0] = word;
  end

  // Trace of the loops with +trace
  initial
    if ($test$plusargs("trace"))
      forever begin
        repeat (500) @(posedge clock);
        $display("  trace: state %0d, levels %0d %0d %0d %0d, codes %0d %0d", dut.state,
                 $signed(dut.levels[0]), $signed(dut.levels[1]), $signed(dut.levels[2]),
                 $signed(dut.levels[3]), feedforward_code, feedback_code);
      end

  // Register port
  task automatic write_register(logic [7:0] register, logic [15:0] value);
    @(negedge clock);
    address = register;
    write_data = value;
    write_enable = 1'b1;
    @(negedge clock);
    write_enable = 1'b0;
  endtask

  task automatic read_register(logic [7:0] register, output logic [15:0] value);
    @(negedge clock);
    address = register;
    @(negedge clock);
    value = read_data;
  endtask

  task automatic result(string name, bit ok);
    if (ok) passed++;
    else failed++;
    $display("%s: %s", name, ok ? "pass" : "FAIL");
  endtask

  // Train and wait for ready or failure; returns the words taken
  task automatic train(logic [4:0] feedforward_preset, logic [4:0] feedback_preset,
                       output int words, output logic [15:0] status);
    write_register(8'h03, {3'b0, feedback_preset, 3'b0, feedforward_preset});
    write_register(8'h00, 16'h0005);
    words = 0;
    status = '0;
    while (words < 60000) begin
      logic [3:0] state;
      state = status[3:0];
      read_register(8'h01, status);
      words += 2;
      if (status[3:0] != state) begin
        $display("  word %0d: state %0d", words, status[3:0]);
        $fflush;
      end
      if (status[3:0] == 4'd6 || status[3:0] == 4'd15) break;
    end
  endtask

  // Noiseless middle eye of the lane at codes (feed-forward, feedback), mV:
  // lowest +1 or +3 sample less highest -1 or -3, over three PRBS7 periods
  // after three to settle
  function automatic real lane_eye_mv(int feedforward, int feedback);
    real a, b, x_previous_local, y_previous_local, lowest, highest;
    real history [3];
    a = -0.5 * real'(feedforward) / 31.0;
    b = -0.5 * real'(feedback) / 31.0;
    history = '{0.0, 0.0, 0.0};
    x_previous_local = 0.0;
    y_previous_local = 0.0;
    lowest = 1.0e9;
    highest = -1.0e9;
    for (int n = 0; n < 6 * 127; n++) begin
      int s;
      real level, x, y;
      s = transmitted(n);
      level = (s == 3 || s == -3) ? real'(s) * outer_level / 3.0 : real'(s);
      x = amplitude_mv * (cursors[0] * level + cursors[1] * history[0] + cursors[2] * history[1]
                          + cursors[3] * history[2]);
      history[2] = history[1];
      history[1] = history[0];
      history[0] = level;
      y = x + a * x_previous_local + b * y_previous_local;
      x_previous_local = x;
      y_previous_local = y;
      if (n >= 3 * 127) begin
        if (s > 0 && y < lowest) lowest = y;
        if (s < 0 && y > highest) highest = y;
      end
    end
    return lowest - highest;
  endfunction

  // Best eye over feedback codes up to limit and every feed-forward code
  task automatic best_eye(int limit, output real best_mv, output int best_feedforward,
                          output int best_feedback);
    best_mv = -1.0e9;
    best_feedforward = 0;
    best_feedback = 0;
    for (int feedback = 0; feedback <= limit; feedback++)
      for (int feedforward = 0; feedforward < 32; feedforward++) begin
        real eye;
        eye = lane_eye_mv(feedforward, feedback);
        if (eye > best_mv) begin
          best_mv = eye;
          best_feedforward = feedforward;
          best_feedback = feedback;
        end
      end
  endtask

  // Train from the presets under a feedback limit, run on, and judge the
  // eye at the codes against the best over the code grid
  task automatic trained_case(string name, logic [4:0] feedforward_preset, logic [4:0] feedback_preset,
                              logic [4:0] limit);
    int words, best_feedforward, best_feedback;
    logic [15:0] status, taps, count, figure, chosen;
    real best_mv, trained_mv, figure_mv, shortfall;
    write_register(8'h27, {11'b0, limit});
    train(feedforward_preset, feedback_preset, words, status);
    result($sformatf("%s from (%0d, %0d), limit %0d: state %0d, failure %0d after %0d words", name,
                     feedforward_preset, feedback_preset, limit, status[3:0], status[7:4], words),
           status[3:0] == 4'd6);
    read_register(8'h2e, figure);
    read_register(8'h2f, chosen);
    // Run in ready, then count errors
    repeat (2000) @(posedge clock);
    write_register(8'h1a, 16'h0000);
    repeat (1000) @(posedge clock);
    read_register(8'h02, taps);
    read_register(8'h1a, count);
    best_eye(int'(limit), best_mv, best_feedforward, best_feedback);
    trained_mv = lane_eye_mv(int'(taps[4:0]), int'(taps[12:8]));
    shortfall = 100.0 * (best_mv - trained_mv) / best_mv;
    result($sformatf("%s: codes (%0d, %0d), eye %.1f mV, best (%0d, %0d) %.1f mV, shortfall %.1f%%, %0d bit errors",
                     name, taps[4:0], taps[12:8], trained_mv, best_feedforward, best_feedback, best_mv,
                     shortfall, count),
           shortfall <= 10.0 && count == 0 && taps[12:8] <= limit);
    // The figure is the eye in sixteenths of a 2 mV code, at the chosen code
    figure_mv = 2.0 * real'($signed(figure)) / 16.0;
    result($sformatf("%s: search figure %.1f mV at chosen (%0d, %0d), noiseless eye there %.1f mV",
                     name, figure_mv, chosen[4:0], chosen[12:8],
                     lane_eye_mv(int'(chosen[4:0]), int'(chosen[12:8]))),
           chosen[12:8] == taps[12:8]
           && (figure_mv - lane_eye_mv(int'(chosen[4:0]), int'(chosen[12:8]))) ** 2
              <= (0.2 * lane_eye_mv(int'(chosen[4:0]), int'(chosen[12:8]))) ** 2);
  endtask

  // Every slicer's switching point against the centre of its eye, noiseless
  task automatic threshold_case(string name);
    real lowest [4], highest [4];
    real x_history_local [3];
    real x_previous_local, y_previous_local, a, b, worst;
    logic [15:0] taps;
    read_register(8'h02, taps);
    a = -0.5 * real'(taps[4:0]) / 31.0;
    b = -0.5 * real'(taps[12:8]) / 31.0;
    lowest = '{1.0e9, 1.0e9, 1.0e9, 1.0e9};
    highest = '{-1.0e9, -1.0e9, -1.0e9, -1.0e9};
    x_history_local = '{0.0, 0.0, 0.0};
    x_previous_local = 0.0;
    y_previous_local = 0.0;
    for (int n = 0; n < 6 * 127; n++) begin
      int s, group;
      real level, x, y;
      s = transmitted(n);
      level = (s == 3 || s == -3) ? real'(s) * outer_level / 3.0 : real'(s);
      x = amplitude_mv * (cursors[0] * level + cursors[1] * x_history_local[0]
                          + cursors[2] * x_history_local[1] + cursors[3] * x_history_local[2]);
      x_history_local[2] = x_history_local[1];
      x_history_local[1] = x_history_local[0];
      x_history_local[0] = level;
      y = x + a * x_previous_local + b * y_previous_local + datapath_offset_mv;
      x_previous_local = x;
      y_previous_local = y - datapath_offset_mv;
      group = (s + 3) / 2;
      if (n >= 3 * 127) begin
        if (y < lowest[group]) lowest[group] = y;
        if (y > highest[group]) highest[group] = y;
      end
    end
    for (int group = 0; group < 4; group++) begin
      logic [15:0] level;
      read_register(8'h33 - 8'(group), level);
      $display("  symbol %0d: samples %.1f to %.1f mV, tracked level %.1f mV", 2 * group - 3, lowest[group],
               highest[group], 2.0 * real'($signed(level)));
    end
    worst = 0.0;
    for (int slicer = 0; slicer < 6; slicer++) begin
      real centre, switching;
      centre = (lowest[slicer % 3 + 1] + highest[slicer % 3]) / 2.0;
      switching = threshold_mv(slicer) - slicer_offset_mv[slicer];
      $display("  slicer %0d switches at %.1f mV, its eye's centre %.1f mV", slicer, switching, centre);
      if ((switching - centre) ** 2 > worst ** 2) worst = switching - centre;
    end
    result($sformatf("%s: every threshold within %.2f mV of its eye's centre (at most 2)", name,
                     worst < 0.0 ? -worst : worst), worst * worst <= 4.0);
  endtask

  initial begin
    logic [15:0] value, codes_before, codes_after;
    int words;
    #500 reset_n = 1'b0;
    repeat (4) @(posedge clock);
    #100 reset_n = 1'b1;
    write_register(8'h1b, 16'd10);  // settle_words
    write_register(8'h1c, 16'd5);   // drain_words

    $display("training bench: cursors 1, 0.31, 0.11 with slicer and data-path offsets");
    slicer_offset_mv = '{6.0, -9.0, 3.0, -4.0, 11.0, -7.0, 5.0};
    twin_offset_mv = 4.0;
    datapath_offset_mv = -11.0;
    trained_case("cursors 1, 0.31, 0.11", 5'd16, 5'd0, 5'd31);
    read_register(8'h18, value);
    read_register(8'h19, codes_before);
    // Centre of the levels in codes should be the data-path offset less the twin offset
    result($sformatf("level centre %0d codes, half span %0d codes (expected %.1f and about %.1f)",
                     $signed(value), $signed(codes_before), (datapath_offset_mv - twin_offset_mv) / 2.0,
                     3.0 * amplitude_mv / 2.0),
           ($signed(value) * 2.0 - (datapath_offset_mv - twin_offset_mv)) ** 2 <= 16.0);

    $display("training bench: idle and wake");
    read_register(8'h02, codes_before);
    write_register(8'h00, 16'h0006);
    repeat (20) @(posedge clock);
    read_register(8'h01, value);
    result($sformatf("idle: state %0d, bias_enable %b", value[3:0], bias_enable),
           value[3:0] == 4'd7 && !bias_enable);
    repeat (200) @(posedge clock);
    write_register(8'h1a, 16'h0000);
    write_register(8'h00, 16'h0004);
    // Codes must not move while the drained words pass
    words = 0;
    value = '0;
    while (words < 200 && value[3:0] != 4'd6) begin
      read_register(8'h01, value);
      read_register(8'h02, codes_after);
      if (codes_after != codes_before) break;
      words += 4;
    end
    result($sformatf("wake: back to ready in %0d words with codes unchanged", words),
           value[3:0] == 4'd6 && codes_after == codes_before);
    repeat (500) @(posedge clock);
    read_register(8'h1a, value);
    result($sformatf("wake: %0d bit errors in ready after wake", value), value == 0);

    $display("training bench: cursors 1, 0.5, 0.12 from both feed-forward rails, and a feedback limit");
    slicer_offset_mv = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
    twin_offset_mv = 0.0;
    datapath_offset_mv = 0.0;
    cursors = '{1.0, 0.5, 0.12, 0.0};
    trained_case("cursors 1, 0.5, 0.12", 5'd0, 5'd31, 5'd31);
    trained_case("cursors 1, 0.5, 0.12", 5'd31, 5'd0, 5'd31);
    trained_case("cursors 1, 0.5, 0.12", 5'd16, 5'd0, 5'd6);

    $display("training bench: third cursor 0.05 and outer levels compressed to 0.95");
    cursors = '{1.0, 0.31, 0.11, 0.05};
    outer_level = 2.85;
    trained_case("cursors 1, 0.31, 0.11, 0.05, compressed", 5'd16, 5'd0, 5'd31);
    threshold_case("cursors 1, 0.31, 0.11, 0.05, compressed");
    outer_level = 3.0;

    $display("training bench: first post-cursor beyond the feed-forward tap with no feedback code");
    cursors = '{1.0, 0.6, 0.1, 0.0};
    begin
      logic [15:0] status, taps;
      write_register(8'h27, 16'd0);
      train(5'd16, 5'd0, words, status);
      read_register(8'h02, taps);
      result($sformatf("rail: state %0d, failure %0d, codes held at (%0d, %0d)", status[3:0], status[7:4],
                       taps[4:0], taps[12:8]),
             status[3:0] == 4'd15 && status[7:4] == 4'd6 && taps[4:0] == 5'd31 && taps[12:8] == 5'd0);
      write_register(8'h27, 16'd31);
    end

    $display("training bench: the search outruns its time-out");
    cursors = '{1.0, 0.31, 0.11, 0.0};
    begin
      logic [15:0] status;
      write_register(8'h03, 16'h0010);
      write_register(8'h00, 16'h0005);
      // Lengthen the settling once the search has sized its time-out
      status = '0;
      words = 0;
      while (status[3:0] != 4'd4 && status[3:0] != 4'd15 && words < 40000) begin
        read_register(8'h01, status);
        words += 2;
      end
      repeat (200) @(posedge clock);
      write_register(8'h2a, 16'd60000);
      words = 0;
      while (status[3:0] != 4'd15 && status[3:0] != 4'd6 && words < 60000) begin
        read_register(8'h01, status);
        words += 2;
      end
      result($sformatf("time-out: state %0d, failure %0d after %0d more words", status[3:0], status[7:4], words),
             status[3:0] == 4'd15 && status[7:4] == 4'd7);
      // The codes hold in the failed state, with the settling short again
      write_register(8'h2a, 16'd384);
      read_register(8'h02, codes_before);
      repeat (2000) @(posedge clock);
      read_register(8'h02, codes_after);
      result($sformatf("time-out: codes (%0d, %0d) held 2000 words later as (%0d, %0d)", codes_before[4:0],
                       codes_before[12:8], codes_after[4:0], codes_after[12:8]), codes_after == codes_before);
    end

    $display("training bench: no crossing in the DAC range");
    twin_offset_mv = 300.0;
    begin
      logic [15:0] status;
      train(5'd16, 5'd0, words, status);
      result($sformatf("twin offset 300 mV: state %0d, failure %0d", status[3:0], status[7:4]),
             status[3:0] == 4'd15 && status[7:4] == 4'd2);
    end
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "training bench failed");
    $finish;
  end
endmodule
