// Delquar logic top
//
// The 2:1 stage, the thermometer-to-Gray decoder, the word aligner, the
// PRBS7 checker, the register block, the training sequencer, the offset
// trim, the level loop, the tap loop and the tap search, on the 125 MHz
// clock; only the first half of the 2:1 stage runs on the 250 MHz word
// clock.
module delquar_logic (
  input  logic         clock250,          // deser_clk 250 MHz output, the lines' word clock
  input  logic         clock,             // 125 MHz, rising edges on rising edges of clock250
  input  logic         reset_n,           // asynchronous assert, synchronous release
  input  logic [191:0] data_lines,        // at 250 Mb/s, changing after rising clock250
  input  logic [7:0]   error_lines,
  input  logic [7:0]   address,           // register port, 125 MHz domain
  input  logic [15:0]  write_data,
  input  logic         write_enable,
  output logic [15:0]  read_data,         // registered, valid the cycle after address
  output logic [4:0]   feedforward_code,  // code c gives tap value -0.5*c/31
  output logic [4:0]   feedback_code,
  output logic [3:0]   trim_code,
  output logic [55:0]  dac_codes,         // slicer k in bits 8k+7..8k, sign and magnitude
  output logic         calibrate,
  output logic         bias_enable,
  output logic         ready
);
  // Release reset on a clock edge
  logic [1:0] reset_sync;
  logic       reset_local_n;
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  assign reset_local_n = reset_sync[1];

  // Words
  logic [383:0] data_word;
  logic [15:0]  error_word;
  logic [255:0] gray_bits, aligned_bits;
  logic [6:0]   rotation;

  delquar_two_to_one two_to_one (
    .clock250, .clock, .data_lines, .error_lines, .data_word, .error_word);

  delquar_decoder decoder (.data_word, .gray_bits);

  // A line high in the last word, registered for timing
  logic activity;
  always_ff @(posedge clock or negedge reset_local_n)
    if (!reset_local_n) activity <= 1'b0;
    else activity <= |data_word;

  // Registers
  logic              train, idle, adapt, tap_write, clear_count;
  logic [4:0]        feedforward_preset, feedback_preset, feedforward_write, feedback_write;
  logic signed [7:0] error_level;
  logic [15:0]       settle_words, timeout_scale;
  logic [7:0]        drain_words, level_average, tap_average, phase_words, trim_words;
  logic [4:0]        feedback_limit, search_step, search_fine;
  logic [15:0]       search_settle_words, edge_words;
  logic [3:0]        edge_average;
  logic [7:0]        edge_share;

  // Sequencer
  logic [3:0] state, failure;
  logic       restart, trim_start, level_enable, tap_enable, tracking, checker_run, count_enable;
  logic       search_start;

  // Loops and checker
  logic [6:0][8:0]   offsets;
  logic              trim_done, trim_failed;
  logic [3:0][7:0]   levels;
  logic [3:0][9:0]   fine_levels;
  logic signed [7:0] centre, half_span, tracked_level, error_target;
  logic              levels_settled, taps_settled;
  logic [15:0]       usable;
  logic              slip, prbs_locked;
  logic [15:0]       error_count;
  logic [8:0]        mismatches;

  // Tap search
  logic               search_tracking, edge_active, levels_coarse, search_load, search_done;
  logic               search_timed_out;
  logic signed [7:0]  edge_level;
  logic [4:0]         search_feedforward, search_feedback, chosen_feedforward, chosen_feedback;
  logic [15:0]        search_figure;

  delquar_aligner aligner (
    .clock, .reset_n(reset_local_n), .restart, .slip, .gray_bits,
    .aligned_bits, .rotation);

  delquar_prbs_checker prbs_checker (
    .clock, .reset_n(reset_local_n), .run(checker_run), .count_enable,
    .clear_count(clear_count || restart), .aligned_bits, .slip, .locked(prbs_locked),
    .error_count, .mismatches);

  delquar_registers registers (
    .clock, .reset_n(reset_local_n), .address, .write_data, .write_enable, .read_data,
    .train, .idle, .adapt, .feedforward_preset, .feedback_preset, .tap_write,
    .feedforward_write, .feedback_write, .trim_code, .error_level, .clear_count,
    .settle_words, .drain_words, .timeout_scale, .level_average, .tap_average,
    .phase_words, .trim_words, .tracking, .tracked_level, .state, .failure, .ready,
    .prbs_locked, .feedforward_code, .feedback_code, .dac_codes, .offsets, .centre,
    .half_span, .error_count, .rotation, .mismatches, .feedback_limit, .search_step,
    .search_fine, .search_settle_words, .edge_words, .edge_average, .edge_share, .levels,
    .search_figure, .chosen_feedforward, .chosen_feedback);

  delquar_sequencer sequencer (
    .clock, .reset_n(reset_local_n), .train, .idle, .adapt, .settle_words,
    .drain_words(16'(drain_words)), .timeout_scale, .activity,
    .trim_done, .trim_failed, .levels_settled, .taps_settled, .search_tracking, .search_done,
    .search_timed_out, .feedforward_code, .feedback_code, .chosen_feedback, .prbs_locked,
    .state, .failure, .bias_enable, .calibrate, .restart, .trim_start, .search_start,
    .level_enable, .tap_enable, .tracking, .checker_run, .count_enable, .ready);

  delquar_offset_trim offset_trim (
    .clock, .reset_n(reset_local_n), .restart, .start(trim_start), .drain_words,
    .trim_words, .data_word, .error_word, .codes(offsets),
    .done(trim_done), .failed(trim_failed));

  delquar_level_loop level_loop (
    .clock, .reset_n(reset_local_n), .load(restart), .coarse(levels_coarse),
    .start_level(error_level), .enable(level_enable), .average(level_average), .phase_words,
    .drain_words, .gray_bits, .error_bits(error_word), .levels, .fine_levels,
    .tracked_code(tracked_level),
    .usable, .settled(levels_settled));

  delquar_tap_search tap_search (
    .clock, .reset_n(reset_local_n), .restart, .start(search_start), .feedback_limit,
    .search_step, .search_fine, .settle_words(search_settle_words), .edge_words,
    .edge_average, .edge_share, .drain_words, .feedforward_preset, .feedforward_code,
    .upper_inner($signed(levels[1])), .lower_inner($signed(levels[2])), .gray_bits,
    .error_bits(error_word), .tracking(search_tracking), .edge_active, .edge_level,
    .coarse(levels_coarse), .load(search_load), .feedforward_load(search_feedforward),
    .feedback_load(search_feedback), .done(search_done), .timed_out(search_timed_out),
    .chosen_feedforward, .chosen_feedback, .best_figure(search_figure));

  // Tap codes: the presets at a restart, a host write, or the search's
  logic       tap_load;
  logic [4:0] feedforward_load, feedback_load;
  always_comb begin
    tap_load = restart || tap_write || search_load;
    if (restart) begin
      feedforward_load = feedforward_preset;
      feedback_load = feedback_preset;
    end else if (tap_write) begin
      feedforward_load = feedforward_write;
      feedback_load = feedback_write;
    end else begin
      feedforward_load = search_feedforward;
      feedback_load = search_feedback;
    end
  end

  delquar_tap_loop tap_loop (
    .clock, .reset_n(reset_local_n), .load(tap_load), .feedforward_load, .feedback_load,
    .enable(tap_enable), .average(tap_average), .gray_bits, .error_bits(error_word),
    .usable, .feedforward_code, .feedback_code, .settled(taps_settled));

  // Error slicer level: an eye edge while the search measures, the loop's
  // while tracking, else the register's
  assign error_target = edge_active ? edge_level : tracking ? tracked_level : error_level;

  delquar_thresholds thresholds (
    .clock, .reset_n(reset_local_n), .calibrate, .levels(fine_levels), .error_level(error_target),
    .offsets, .dac_codes, .centre, .half_span);
endmodule
