// Level tracking
//
// The error slicer tracks the four levels in turn, phase_words words at
// each: +3 on symbols decided +3, then +1, -1 and -3, each on the symbols
// decided at it (design review R18). The words sampled before each switch
// are drained. Each usable sample adds +1 (error sample above the level)
// or -1 to the level's accumulator; at +average or -average the level
// moves one code and the accumulator clears. Until the level has turned
// REVERSALS times (settled) it steps at a quarter of average, so training
// is fast and the level in ready averages over the whole count; coarse
// restarts that for every level without moving one. A phase with usable
// samples but no step counts as a turn too: its samples balance at the
// level, which a noiseless PRBS can hold for ever. A phase with no
// usable sample moves its level one code inward, so a level set outside
// the signal comes back.
//
// Levels are kept in quarter codes. A coarse step is a whole code, a
// settled one a quarter at a quarter of average. The error slicer takes
// the level's code plus one in as many words of four as the quarters say,
// so the level settles where the samples balance between codes, and the
// thresholds take the midpoints of the quarter-code levels. The counts of a word are registered and applied
// the word after, to the level they were sampled at, for timing; nothing
// is applied while frozen.
module delquar_level_loop #(
  parameter int REVERSALS = 2,  // direction changes (or rail pushes) that count as settled
  parameter int OWN_LATENCY = 2 // the DAC code register and the word capture, on top of drain_words
) (
  input  logic                   clock,
  input  logic                   reset_n,
  input  logic                   load,          // start from +-|start_level| and a third of it
  input  logic                   coarse,        // step at a quarter of average again
  input  logic signed [7:0]      start_level,
  input  logic                   enable,
  input  logic [7:0]             average,
  input  logic [7:0]             phase_words,
  input  logic [7:0]             drain_words,
  input  logic [255:0]           gray_bits,     // current word, position 0 first
  input  logic [15:0]            error_bits,    // sample of position 64w + 8i + 1 in bit 8w + i
  output logic [3:0][7:0]        levels,        // two's complement codes, rounded: upper outer, upper inner, lower inner, lower outer
  output logic [3:0][9:0]        fine_levels,   // the same in quarter codes
  output logic signed [7:0]      tracked_code,  // its code for the error slicer this word, dithered
  output logic [15:0]            usable,        // samples the loops take this word
  output logic                   settled
);
  logic [1:0] phase;  // level that the error slicer tracks
  localparam logic signed [9:0] TOP = 10'sd508;  // 127 codes in quarters
  localparam logic signed [9:0] BOTTOM = 10'sd4;

  // Decision of each level: gray 10, 11, 01, 00
  function automatic logic [1:0] level_symbol(logic [1:0] index);
    case (index)
      2'd0: return 2'b10;
      2'd1: return 2'b11;
      2'd2: return 2'b01;
      default: return 2'b00;
    endcase
  endfunction

  // Usable samples: decided at the tracked level
  logic draining;
  always_comb
    for (int word = 0; word < 2; word++)
      for (int position = 0; position < 8; position++) begin
        logic [1:0] symbol;
        symbol[1] = gray_bits[2*(64*word + 8*position + 1)];
        symbol[0] = gray_bits[2*(64*word + 8*position + 1) + 1];
        usable[8*word+position] = enable && !draining && (symbol == level_symbol(phase));
      end

  logic [4:0] usable_count;
  logic [4:0] above_count;
  delquar_count_ones #(.WIDTH(16)) usable_counter (.bits(usable), .count(usable_count));
  delquar_count_ones #(.WIDTH(16)) above_counter (.bits(usable & error_bits), .count(above_count));

  // Words still to drain; draining is registered with it, for timing
  logic [8:0] drain_count;
  logic [8:0] drain_total;
  assign drain_total = 9'(drain_words) + 9'(OWN_LATENCY);

  logic [7:0] phase_count;
  logic       phase_seen;   // a usable sample in this phase
  logic       phase_full;   // and a full accumulator
  logic       hold;         // the phase ends with samples but no step
  logic       full;         // the counted level's accumulator is full
  logic       last_word;
  assign last_word = (9'(phase_count) + 9'd1 >= 9'(phase_words));

  // This word's counts, applied the word after
  logic       counted;          // a word was sampled
  logic [1:0] counted_phase;    // at this level
  logic       counted_inward;   // its phase ended with no usable sample
  logic [4:0] counted_usable;
  logic [4:0] counted_above;

  // Sampling: in turn, then drain the samples taken at the old level
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      phase <= 2'd0;
      drain_count <= '0;
      draining <= 1'b0;
      phase_count <= '0;
      phase_seen <= 1'b0;
      phase_full <= 1'b0;
      counted <= 1'b0;
      counted_phase <= 2'd0;
      counted_inward <= 1'b0;
      counted_usable <= '0;
      counted_above <= '0;
    end else if (load) begin
      phase <= 2'd0;
      drain_count <= drain_total;
      draining <= (drain_total != 9'd0);
      phase_count <= '0;
      phase_seen <= 1'b0;
      phase_full <= 1'b0;
      counted <= 1'b0;
    end else begin
      counted <= enable && !draining;
      counted_phase <= phase;
      counted_inward <= last_word && !phase_seen && usable_count == 5'd0;
      counted_usable <= usable_count;
      counted_above <= above_count;
      if (!enable) begin
        // Frozen: drain again when enabled
        drain_count <= drain_total;
        draining <= (drain_total != 9'd0);
      end else if (draining) begin
        drain_count <= drain_count - 9'd1;
        draining <= (drain_count != 9'd1);
      end else if (last_word) begin
        phase <= phase + 2'd1;
        phase_count <= '0;
        phase_seen <= 1'b0;
        phase_full <= 1'b0;
        drain_count <= drain_total;
        draining <= (drain_total != 9'd0);
      end else begin
        phase_count <= phase_count + 8'd1;
        phase_seen <= phase_seen || (usable_count != 5'd0);
        phase_full <= phase_full || (counted && full && counted_phase == phase);
      end
    end

  // Accumulate: above minus below
  logic signed [3:0][9:0] accumulators;
  logic signed [9:0]      contribution;
  logic signed [9:0]      sum;
  logic signed [9:0]      limit;
  assign contribution = $signed({4'b0, counted_above, 1'b0}) - $signed({5'b0, counted_usable});
  assign sum = accumulators[counted_phase] + contribution;

  // Turns of each level since load, saturating
  logic [3:0][1:0] reversals;
  logic [3:0]      moved;       // a step taken since load
  logic [3:0]      directions;  // last step up

  // A quarter of average until the level has settled
  logic       level_coarse;
  logic [7:0] steps;
  assign level_coarse = reversals[counted_phase] < 2'(REVERSALS);
  assign steps = level_coarse ? {2'b0, average[7:2]} : average;
  assign limit = (steps == 8'd0) ? 10'sd1 : $signed({2'b0, steps});

  // Step of the counted level
  logic              stepping;
  logic              up;
  logic              upper_side;
  logic              at_rail;
  logic signed [9:0] level;
  logic signed [9:0] level_next;
  logic signed [9:0] level_step;
  logic [1:0]        reversals_next;
  assign hold = enable && !draining && last_word && phase_seen && !phase_full
                && !(counted && full && counted_phase == phase);
  always_comb begin
    full = (sum >= limit || sum <= -limit);
    level = fine_levels[counted_phase];
    upper_side = !counted_phase[1];
    stepping = 1'b0;
    up = 1'b0;
    level_step = level_coarse ? 10'sd4 : 10'sd1;
    if (full) begin
      // Enough net samples
      stepping = 1'b1;
      up = (sum > 0);
    end else if (counted_inward) begin
      // Move inward a code: no symbol was decided at this level
      stepping = 1'b1;
      up = !upper_side;
      level_step = 10'sd4;
    end
    if (upper_side) at_rail = up ? (level >= TOP) : (level <= BOTTOM);
    else at_rail = up ? (level >= -BOTTOM) : (level <= -TOP);
    level_next = level;
    reversals_next = reversals[counted_phase];
    if (stepping) begin
      if ((at_rail || (moved[counted_phase] && directions[counted_phase] != up))
          && reversals_next != 2'd3)
        reversals_next = reversals_next + 2'd1;
      // Clamp to the rails
      if (!at_rail) begin
        level_next = up ? level + level_step : level - level_step;
        if (upper_side && level_next > TOP) level_next = TOP;
        if (upper_side && level_next < BOTTOM) level_next = BOTTOM;
        if (!upper_side && level_next > -BOTTOM) level_next = -BOTTOM;
        if (!upper_side && level_next < -TOP) level_next = -TOP;
      end
    end
  end

  // Start levels: the outer ones at +-|start_level|, the inner at a third
  logic [7:0]  start_magnitude;
  logic [15:0] third_product;
  logic [7:0]  start_third;
  assign start_magnitude = (start_level < 0) ? 8'(-start_level) : 8'(start_level);
  // 171/512 is a third within 0.2%
  assign third_product = 16'(start_magnitude) * 16'd171 + 16'd256;
  assign start_third = 8'(third_product >> 9);

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      fine_levels <= {-10'sd256, -10'sd84, 10'sd84, 10'sd256};
      accumulators <= '0;
      reversals <= '0;
      moved <= '0;
      directions <= '0;
    end else if (load) begin
      fine_levels <= {-10'({start_magnitude, 2'b00}), -10'({start_third, 2'b00}),
                      10'({start_third, 2'b00}), 10'({start_magnitude, 2'b00})};
      accumulators <= '0;
      reversals <= '0;
      moved <= '0;
    end else begin
      if (coarse) begin
        reversals <= '0;
        moved <= '0;
      end else if (hold && reversals[phase] != 2'd3 && !(counted && enable && counted_phase == phase))
        reversals[phase] <= reversals[phase] + 2'd1;
      if (counted && enable) begin
        fine_levels[counted_phase] <= level_next;
        // A hold of the same level adds its turn
        if (!coarse)
          reversals[counted_phase] <= (hold && counted_phase == phase && reversals_next != 2'd3)
                                      ? reversals_next + 2'd1 : reversals_next;
        accumulators[counted_phase] <= full ? 10'sd0 : sum;
        if (stepping) begin
          if (!coarse) moved[counted_phase] <= 1'b1;
          directions[counted_phase] <= up;
        end
      end
    end

  // Codes, rounded, for the host and the search
  always_comb
    for (int index = 0; index < 4; index++) begin
      logic signed [9:0] quarters;
      quarters = $signed(fine_levels[index]) + 10'sd2;
      levels[index] = 8'(quarters >>> 2);
    end

  // Dither the error slicer between the codes either side of the level:
  // words 0, 2, 1, 3 of each four take the upper code while below the quarters
  logic [1:0] word_order;
  logic [1:0] dither_rank;
  logic signed [9:0] tracked_fine;
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) word_order <= '0;
    else word_order <= word_order + 2'd1;
  assign dither_rank = {word_order[0], word_order[1]};
  assign tracked_fine = $signed(fine_levels[phase]);
  assign tracked_code = 8'(tracked_fine >>> 2) + ((dither_rank < tracked_fine[1:0]) ? 8'sd1 : 8'sd0);

  assign settled = (reversals[0] >= 2'(REVERSALS)) && (reversals[1] >= 2'(REVERSALS))
                   && (reversals[2] >= 2'(REVERSALS)) && (reversals[3] >= 2'(REVERSALS));
endmodule
