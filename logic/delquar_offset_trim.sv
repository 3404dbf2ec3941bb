// Offset trim
//
// Binary search of all seven slicers' DAC codes at once, with calibrate
// high, for the code where each output is 1 half of the time. Sixteen
// samples a word a slicer: slot 0 of each data slicer in both words, and
// the 16 error samples. Steps 64, 32 .. 1 reach every odd code; a step
// of 1 more leaves an even code, and a code that reaches -128 or +128
// found no crossing inside the DAC range. The last decision keeps the odd
// or the even code, whichever gave a count of ones nearer half, so the
// residual stays near half a code where noise spreads the crossing.
module delquar_offset_trim
  import delquar_lines::*;
#(
  parameter int OWN_LATENCY = 3  // the DAC code register, the word capture and the count register, on top of drain_words
) (
  input  logic               clock,
  input  logic               reset_n,
  input  logic               restart,      // clear the codes
  input  logic               start,
  input  logic [7:0]         drain_words,  // words discarded after each code change
  input  logic [7:0]         trim_words,   // words counted for each decision
  input  logic [383:0]       data_word,
  input  logic [15:0]        error_word,
  output logic [6:0][8:0]    codes,        // two's complement, slicer 6 the error slicer
  output logic               done,
  output logic               failed
);
  // Samples of each slicer
  logic [6:0][15:0] samples;
  for (genvar slicer = 0; slicer < SLICERS; slicer++) begin : g_slicer
    for (genvar word = 0; word < 2; word++) begin : g_word
      for (genvar position = 0; position < 8; position++) begin : g_position
        assign samples[slicer][8*word+position] = data_word[DATA_LINES*word + line_index(slicer, 0, position)];
      end
    end
  end
  assign samples[6] = error_word;

  // Ones of each slicer in a word, registered for timing
  logic [6:0][4:0] word_ones, ones;
  for (genvar slicer = 0; slicer < 7; slicer++) begin : g_count
    delquar_count_ones #(.WIDTH(16)) sample_count (.bits(samples[slicer]), .count(word_ones[slicer]));
  end
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) ones <= '0;
    else ones <= word_ones;

  typedef enum logic [1:0] {IDLE, DRAIN, MEASURE, DECIDE} phase_t;
  phase_t phase;
  logic [7:0] word_count;
  logic [3:0] step_index;  // 0..7 for steps 64, 32, 16, 8, 4, 2, 1, 1, then 8 for the choice
  logic [6:0][11:0] totals;
  logic [6:0][11:0] odd_totals;   // ones at the odd code
  logic [6:0]       stepped_up;   // the step from the odd code
  logic             ran_off;
  logic [6:0] step;
  logic [11:0] half;
  assign step = (step_index >= 4'd7) ? 7'd1 : 7'd64 >> step_index;
  // Half the samples of one decision: 8 a word
  assign half = {1'b0, trim_words, 3'b000};

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      phase <= IDLE;
      word_count <= '0;
      step_index <= '0;
      totals <= '0;
      odd_totals <= '0;
      stepped_up <= '0;
      codes <= '0;
      done <= 1'b0;
    end else if (restart) begin
      phase <= IDLE;
      codes <= '0;
      done <= 1'b0;
    end else if (start) begin
      phase <= DRAIN;
      word_count <= '0;
      step_index <= '0;
      totals <= '0;
      codes <= '0;
      done <= 1'b0;
    end else case (phase)
      DRAIN: begin
        if (9'(word_count) >= 9'(drain_words) + 9'(OWN_LATENCY)) begin
          phase <= MEASURE;
          word_count <= '0;
        end else word_count <= word_count + 8'd1;
      end
      MEASURE: begin
        for (int slicer = 0; slicer < 7; slicer++) totals[slicer] <= totals[slicer] + 12'(ones[slicer]);
        word_count <= word_count + 8'd1;
        if (word_count + 8'd1 >= trim_words) phase <= DECIDE;
      end
      DECIDE: begin
        if (step_index == 4'd8) begin
          // Back to the odd code where its count sat nearer half
          for (int slicer = 0; slicer < 7; slicer++) begin
            logic [11:0] odd_distance, even_distance;
            odd_distance = (odd_totals[slicer] > half) ? odd_totals[slicer] - half : half - odd_totals[slicer];
            even_distance = (totals[slicer] > half) ? totals[slicer] - half : half - totals[slicer];
            if (!ran_off && odd_distance < even_distance)
              codes[slicer] <= stepped_up[slicer] ? codes[slicer] - 9'sd1 : codes[slicer] + 9'sd1;
          end
          phase <= IDLE;
          done <= 1'b1;
        end else begin
          // Mostly ones means the switching point is higher
          for (int slicer = 0; slicer < 7; slicer++) begin
            if (totals[slicer] > half) codes[slicer] <= codes[slicer] + 9'(step);
            else codes[slicer] <= codes[slicer] - 9'(step);
            stepped_up[slicer] <= (totals[slicer] > half);
          end
          odd_totals <= totals;
          phase <= DRAIN;
        end
        totals <= '0;
        word_count <= '0;
        step_index <= step_index + 4'd1;
      end
      default: ;
    endcase

  // No crossing: a code ran off the range, noted before the choice
  logic failed_now;
  always_comb begin
    failed_now = 1'b0;
    for (int slicer = 0; slicer < 7; slicer++)
      if (codes[slicer] == 9'sd128 || codes[slicer] == -9'sd128) failed_now = 1'b1;
  end
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) ran_off <= 1'b0;
    else if (restart || start) ran_off <= 1'b0;
    else if (failed_now) ran_off <= 1'b1;
  assign failed = done & ran_off;
endmodule
