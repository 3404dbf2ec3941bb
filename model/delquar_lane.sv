// Delquar real-number lane
module delquar_lane
  import delquar_lines::*;
#(
  parameter int RESPONSE_LENGTH = 4096,  // samples of main and feed-forward responses
  parameter int KERNEL_LENGTH = 2048,    // samples of loop and sbuf kernels
  parameter int PIPELINE_WORDS = 10      // 250 MHz words from sampling to the lines
) (
  input  logic         clock250,
  input  logic         load,              // fetch parameters and start from rest
  input  logic         refresh,           // fetch parameters, keep the state
  input  int           clock_phase_fs,    // bench clock rising crossing within its period
  input  int           frame_offset,      // divider state: first instant of a word, even
  input  int           prbs_skip,         // transmitter start within the PRBS7 period
  input  longint unsigned noise_seed,
  input  logic [4:0]   feedforward_code,
  input  logic [4:0]   feedback_code,
  input  logic [55:0]  dac_codes,
  input  logic         calibrate,
  input  logic         bias_enable,
  input  logic         record,            // report symbols and decisions
  input  logic         record_waveform,   // report the phase-0 slicer input
  output logic [191:0] data_lines,
  output logic [7:0]   error_lines,
  output logic         late               // an instant fell past the computed samples
);

  // Parameter items shared with the harness
  localparam int ITEM_MAIN = 0, ITEM_FEEDFORWARD = 1, ITEM_LOOP = 6, ITEM_SBUF = 11;
  localparam int ITEM_SAMPLE_DELAY = 13, ITEM_DAC_GAIN = 14, ITEM_DAC_OFFSET = 15;
  localparam int ITEM_NOISE = 16, ITEM_BIAS_SETTLE = 17, ITEM_TWIN_OFFSET = 18;
  localparam int ITEM_DATAPATH_OFFSET = 19, ITEM_SUMMER_LIMIT = 20, ITEM_LOOP_FIT_CODE = 21;
  localparam int ITEM_LOOP_FIT = 22;

  import "DPI-C" function int  lane_length(input int item);
  import "DPI-C" function real lane_value(input int item, input int index);
  import "DPI-C" function void lane_record_transmit(input longint index, input int symbol);
  import "DPI-C" function void lane_record_decision(input longint instant, input real time_ps,
                                                    input int symbol, input real input_mv);
  import "DPI-C" function void lane_record_sample(input longint sample, input real value_mv);

  localparam int SAMPLES_PER_UI = 16;
  localparam real UNIT_INTERVAL_PS = 62.5;
  localparam real SAMPLE_PS = UNIT_INTERVAL_PS / SAMPLES_PER_UI;
  localparam int WORD_SAMPLES = WORD_SYMBOLS * SAMPLES_PER_UI;
  localparam real WORD_PS = WORD_SYMBOLS * UNIT_INTERVAL_PS;
  localparam int TAP_BITS = 5;
  localparam int CODED_SLICERS = 7;
  localparam int ERROR_SLICER = 6;
  localparam int SYMBOL_RING_BITS = 10;  // past symbols kept
  localparam int SAMPLE_RING_BITS = 16;  // past samples of y kept
  localparam int HISTORY_BITS = 6;       // past words of codes kept
  localparam int SYMBOL_RING = 2 ** SYMBOL_RING_BITS;
  localparam int SAMPLE_RING = 2 ** SAMPLE_RING_BITS;
  localparam int HISTORY = 2 ** HISTORY_BITS;
  localparam real NEVER = 1.0e30;

  // Parameters
  real main_response [RESPONSE_LENGTH];
  real feedforward_bit [TAP_BITS][RESPONSE_LENGTH];
  real loop_bit [TAP_BITS][KERNEL_LENGTH];
  real sbuf [2][KERNEL_LENGTH];
  int  response_length, loop_length;
  int  active_response_length, active_loop_length;   // past the last nonzero sample
  int  sbuf_length [2];
  real sample_delay_ps [2];
  real dac_gain_mv [CODED_SLICERS];
  real dac_offset_mv [CODED_SLICERS];
  real noise_mv, bias_settle_ps, twin_offset_mv, datapath_offset_mv;
  real summer_limit;                     // volts of y, 0 for a linear summer
  int  loop_fit_code;                    // -1 for none
  real loop_fit [KERNEL_LENGTH];

  // Responses at the current codes
  real response [RESPONSE_LENGTH];
  real loop [KERNEL_LENGTH];
  logic [4:0] response_code, loop_code;
  logic kernels_valid;

  // State
  longint word;
  logic [6:0] prbs;
  int  symbol_ring [SYMBOL_RING];
  real y_ring [SAMPLE_RING];
  logic [55:0] dac_history [HISTORY];
  logic calibrate_history [HISTORY];
  real valid_from_history [HISTORY];
  real bias_valid_from;
  logic bias_was_enabled;
  logic previous_phase1 [3];
  longint unsigned noise_state;

  function automatic int fetch_length(input int item, input int limit);
    int length;
    length = lane_length(item);
    if (length > limit) $fatal(1, "parameter item %0d holds %0d values, the model takes %0d", item, length, limit);
    return length;
  endfunction

  // Fetch every parameter from the harness
  task automatic fetch_parameters();
    int length;
    response_length = fetch_length(ITEM_MAIN, RESPONSE_LENGTH);
    for (int n = 0; n < RESPONSE_LENGTH; n++)
      main_response[n] = n < response_length ? lane_value(ITEM_MAIN, n) : 0.0;
    for (int bit_ = 0; bit_ < TAP_BITS; bit_++) begin
      length = fetch_length(ITEM_FEEDFORWARD + bit_, RESPONSE_LENGTH);
      if (length > response_length) response_length = length;
      for (int n = 0; n < RESPONSE_LENGTH; n++)
        feedforward_bit[bit_][n] = n < length ? lane_value(ITEM_FEEDFORWARD + bit_, n) : 0.0;
    end
    loop_length = 0;
    for (int bit_ = 0; bit_ < TAP_BITS; bit_++) begin
      length = fetch_length(ITEM_LOOP + bit_, KERNEL_LENGTH);
      if (length > loop_length) loop_length = length;
      for (int n = 0; n < KERNEL_LENGTH; n++)
        loop_bit[bit_][n] = n < length ? lane_value(ITEM_LOOP + bit_, n) : 0.0;
    end
    for (int phase = 0; phase < 2; phase++) begin
      sbuf_length[phase] = fetch_length(ITEM_SBUF + phase, KERNEL_LENGTH);
      for (int n = 0; n < KERNEL_LENGTH; n++)
        sbuf[phase][n] = n < sbuf_length[phase] ? lane_value(ITEM_SBUF + phase, n) : 0.0;
      sample_delay_ps[phase] = lane_value(ITEM_SAMPLE_DELAY, phase);
    end
    for (int k = 0; k < CODED_SLICERS; k++) begin
      dac_gain_mv[k] = lane_value(ITEM_DAC_GAIN, k);
      dac_offset_mv[k] = lane_value(ITEM_DAC_OFFSET, k);
    end
    noise_mv = lane_value(ITEM_NOISE, 0);
    bias_settle_ps = 1000.0 * lane_value(ITEM_BIAS_SETTLE, 0);
    twin_offset_mv = lane_value(ITEM_TWIN_OFFSET, 0);
    datapath_offset_mv = lane_value(ITEM_DATAPATH_OFFSET, 0);
    summer_limit = lane_value(ITEM_SUMMER_LIMIT, 0) / 1000.0;
    if (summer_limit < 0.0) $fatal(1, "summer limit %f mV is negative", 1000.0 * summer_limit);

    // Fitted loop kernel in place of the bit sum at its code
    loop_fit_code = int'(lane_value(ITEM_LOOP_FIT_CODE, 0));
    if (loop_fit_code < -1 || loop_fit_code > 31) $fatal(1, "loop fit code %0d is outside -1 to 31", loop_fit_code);
    length = fetch_length(ITEM_LOOP_FIT, KERNEL_LENGTH);
    if (length > loop_length) loop_length = length;
    for (int n = 0; n < KERNEL_LENGTH; n++)
      loop_fit[n] = n < length ? lane_value(ITEM_LOOP_FIT, n) : 0.0;
    kernels_valid = 1'b0;
  endtask

  // Superpose the bits' responses for the current codes
  task automatic build_kernels();
    if (!kernels_valid || response_code != feedforward_code) begin
      for (int n = 0; n < RESPONSE_LENGTH; n++) begin
        response[n] = main_response[n];
        for (int bit_ = 0; bit_ < TAP_BITS; bit_++)
          if (feedforward_code[bit_]) response[n] += feedforward_bit[bit_][n];
      end
      response_code = feedforward_code;
      active_response_length = 0;
      for (int n = 0; n < response_length; n++)
        if (response[n] != 0.0) active_response_length = n + 1;
    end
    if (!kernels_valid || loop_code != feedback_code) begin
      for (int n = 0; n < KERNEL_LENGTH; n++) begin
        loop[n] = 0.0;
        if (int'(feedback_code) == loop_fit_code) loop[n] = loop_fit[n];
        else
          for (int bit_ = 0; bit_ < TAP_BITS; bit_++)
            if (feedback_code[bit_]) loop[n] += loop_bit[bit_][n];
      end
      loop_code = feedback_code;
      active_loop_length = 0;
      for (int n = 0; n < loop_length; n++)
        if (loop[n] != 0.0) active_loop_length = n + 1;
    end
    kernels_valid = 1'b1;
  endtask

  // Ring positions
  function automatic logic [SYMBOL_RING_BITS-1:0] symbol_slot(longint k);
    return k[SYMBOL_RING_BITS-1:0];
  endfunction

  function automatic logic [SAMPLE_RING_BITS-1:0] sample_slot(longint n);
    return n[SAMPLE_RING_BITS-1:0];
  endfunction

  function automatic logic [HISTORY_BITS-1:0] history_slot(longint w);
    return w[HISTORY_BITS-1:0];
  endfunction

  // Start from rest
  task automatic clear_state();
    word = 0;
    prbs = 7'h7f;
    for (int k = 0; k < 2 * prbs_skip; k++) prbs = {prbs[5:0], prbs[5] ^ prbs[6]};
    for (int k = 0; k < SYMBOL_RING; k++) symbol_ring[k] = 0;
    for (int n = 0; n < SAMPLE_RING; n++) y_ring[n] = 0.0;
    for (int u = 0; u < HISTORY; u++) begin
      dac_history[u] = '0;
      calibrate_history[u] = 1'b0;
      valid_from_history[u] = NEVER;
    end
    bias_valid_from = NEVER;
    bias_was_enabled = 1'b0;
    for (int k = 0; k < 3; k++) previous_phase1[k] = 1'b0;
    noise_state = noise_seed | 64'h1;
    late = 1'b0;
  endtask

  // Next uniform number in (0, 1) of the noise generator (xorshift64*)
  task automatic draw_uniform(output real value);
    noise_state = noise_state ^ (noise_state >> 12);
    noise_state = noise_state ^ (noise_state << 25);
    noise_state = noise_state ^ (noise_state >> 27);
    value = (real'((noise_state * 64'h2545f4914f6cdd1d) >> 11) + 0.5) / 9007199254740992.0;
  endtask

  // Next Gaussian of unit sigma (Box-Muller)
  task automatic draw_gaussian(output real value);
    real first, second;
    draw_uniform(first);
    draw_uniform(second);
    value = $sqrt(-2.0 * $ln(first)) * $cos(2.0 * 3.14159265358979323846 * second);
  endtask

  // Gray PAM4 symbol of two PRBS7 bits, the first the MSB
  function automatic int gray_symbol(logic msb, logic lsb);
    case ({msb, lsb})
      2'b00: return -3;
      2'b01: return -1;
      2'b11: return 1;
      default: return 3;
    endcase
  endfunction

  // Signed DAC code of slicer k
  function automatic int dac_code(logic [55:0] codes, int k);
    logic [7:0] code;
    code = codes[8 * k +: 8];
    return code[7] ? int'(code[6:0]) : -int'(code[6:0]);
  endfunction

  // Send one word of symbols
  task automatic transmit_word();
    logic msb, lsb;
    for (int k = 0; k < WORD_SYMBOLS; k++) begin
      prbs = {prbs[5:0], prbs[5] ^ prbs[6]};
      msb = prbs[0];
      prbs = {prbs[5:0], prbs[5] ^ prbs[6]};
      lsb = prbs[0];
      symbol_ring[symbol_slot(word * WORD_SYMBOLS + longint'(k))] = gray_symbol(msb, lsb);
      if (record) lane_record_transmit(word * WORD_SYMBOLS + longint'(k), gray_symbol(msb, lsb));
    end
  endtask

  // y = X tanh(u/X), u = main*x + ff(a)*x + loop(b)*y, over one word of samples
  // The rings start zeroed, so samples before the start read 0.
  task automatic equalise_word();
    longint n, k;
    int phase;
    real y;
    for (int r = 0; r < WORD_SAMPLES; r++) begin
      n = word * WORD_SAMPLES + longint'(r);
      k = n / longint'(SAMPLES_PER_UI);
      phase = int'(n % longint'(SAMPLES_PER_UI));
      y = 0.0;
      for (int m = phase; m < active_response_length; m += SAMPLES_PER_UI) begin
        y += response[m] * real'(symbol_ring[symbol_slot(k)]);
        k--;
      end
      for (int m = 1; m < active_loop_length; m++)
        y += loop[m] * y_ring[sample_slot(n - longint'(m))];
      // Limit the sum; the recursion reads the limited output
      if (summer_limit > 0.0) y = summer_limit * $tanh(y / summer_limit);
      y_ring[sample_slot(n)] = y;
    end
  endtask

  // s = sbuf*y at sample n, volts
  function automatic real slicer_sample(int phase, longint n);
    real s;
    s = 0.0;
    for (int m = 0; m < sbuf_length[phase]; m++)
      s += sbuf[phase][m] * y_ring[sample_slot(n - longint'(m))];
    return s;
  endfunction

  // Slicer input of one phase at an instant, mV, linear between samples
  function automatic real slicer_input_mv(int phase, real time_ps);
    longint n;
    real fraction;
    n = longint'($floor(time_ps / SAMPLE_PS));
    fraction = time_ps / SAMPLE_PS - real'(n);
    return 1000.0 * ((1.0 - fraction) * slicer_sample(phase, n) + fraction * slicer_sample(phase, n + 1));
  endfunction

  // Keep the codes, calibration and bias of this word for its instants
  task automatic record_history();
    logic [HISTORY_BITS-1:0] u;
    u = history_slot(word);
    if (bias_enable && !bias_was_enabled) bias_valid_from = word * WORD_PS + bias_settle_ps;
    if (!bias_enable) bias_valid_from = NEVER;
    bias_was_enabled = bias_enable;
    dac_history[u] = dac_codes;
    calibrate_history[u] = calibrate;
    valid_from_history[u] = bias_valid_from;
  endtask

  // Slice the instants of line word v and hand its lines out
  task automatic slice_word(longint v);
    logic decision [CODED_SLICERS][-1:WORD_SYMBOLS - 1];
    longint instant, last_sample;
    real time_ps, input_mv, level_mv, threshold_mv, noise;
    int phase, first, ones;
    logic [HISTORY_BITS-1:0] u;
    logic [191:0] lines;
    logic [7:0] errors;

    last_sample = (word + 1) * WORD_SAMPLES - 2;
    for (int k = 0; k < 3; k++) decision[k + 3][-1] = previous_phase1[k];
    for (int q = 0; q < WORD_SYMBOLS; q++) begin
      instant = v * WORD_SYMBOLS + longint'(frame_offset) + longint'(q);
      phase = q % 2;
      time_ps = real'(instant) * UNIT_INTERVAL_PS + real'(clock_phase_fs) / 1000.0 + sample_delay_ps[phase];
      if (time_ps / SAMPLE_PS >= real'(last_sample) || time_ps < 0.0) late = 1'b1;
      u = history_slot(longint'($floor(time_ps / WORD_PS)));
      level_mv = slicer_input_mv(phase, time_ps);
      input_mv = calibrate_history[u] ? twin_offset_mv : level_mv + datapath_offset_mv;

      // Compare each slicer of this phase with its threshold
      first = 3 * phase;
      ones = 0;
      for (int k = first; k < first + 3; k++) begin
        threshold_mv = dac_gain_mv[k] * real'(dac_code(dac_history[u], k)) + dac_offset_mv[k];
        draw_gaussian(noise);
        decision[k][q] = time_ps >= valid_from_history[u] && input_mv + noise_mv * noise > threshold_mv;
        ones += int'(decision[k][q]);
      end
      if (phase == 0 && q % 8 == 0) begin
        threshold_mv = dac_gain_mv[ERROR_SLICER] * real'(dac_code(dac_history[u], ERROR_SLICER))
                       + dac_offset_mv[ERROR_SLICER];
        draw_gaussian(noise);
        decision[ERROR_SLICER][q] = time_ps >= valid_from_history[u]
                                    && input_mv + noise_mv * noise > threshold_mv;
      end
      if (record) lane_record_decision(instant, time_ps, 2 * ones - 3, level_mv);
    end
    for (int k = 0; k < 3; k++) previous_phase1[k] = decision[k + 3][WORD_SYMBOLS - 1];

    // Route decisions to lines by the shared table
    for (int line = 0; line < DATA_LINES; line++)
      lines[line] = decision[line_slicer(line)][line_symbol(line)];
    for (int line = 0; line < ERROR_LINES; line++)
      errors[line] = decision[ERROR_SLICER][error_symbol(line)];
    data_lines <= lines;
    error_lines <= errors;
  endtask

  // Phase-0 slicer input over this word, for the eye
  task automatic report_waveform();
    longint n;
    for (int r = 0; r < WORD_SAMPLES; r++) begin
      n = word * WORD_SAMPLES + longint'(r);
      lane_record_sample(n, 1000.0 * slicer_sample(0, n));
    end
  endtask

  // One 250 MHz word: send 64 symbols, equalise them, slice the word due on the lines
  always @(posedge clock250) begin
    if (load) begin
      fetch_parameters();
      clear_state();
      data_lines <= '0;
      error_lines <= '0;
    end else begin
      if (refresh) fetch_parameters();
      build_kernels();
      record_history();
      transmit_word();
      equalise_word();
      if (record_waveform) report_waveform();
      if (word >= longint'(PIPELINE_WORDS)) slice_word(word - longint'(PIPELINE_WORDS));
      word++;
    end
  end

endmodule
