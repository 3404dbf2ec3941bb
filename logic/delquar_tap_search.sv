// Feedback tap search
//
// Chooses the feedback code b by a coarse search over codes 0, step,
// 2 step ... up to the feedback limit, then a fine pass of the codes
// within search_fine of the best coarse code (design review R17). At each
// searched code the feed-forward code a starts from its preset and settles
// by sign-sign LMS for settle_words words while the levels track; then the
// levels and the tap freeze and the error slicer measures the middle eye's
// two inner edges. The upper edge is the level below which 1 in
// edge_share + 1 of the symbols decided +1 fall, the lower edge the level
// above which as many of those decided -1 fall; each is tracked for
// edge_words words from its inner level and averaged over 2^edge_average
// words. The eye figure is their difference in sixteenths of a code. The
// search keeps the best code whose a settled inside its range and, apart,
// the best whose a ended on a rail; it chooses the pinned one only when
// its figure beats the free one's by more than 1/64, since the eye's ridge
// often gives a pinned and a free code the same eye. An edge that saw no
// symbol decided at its level scores its code as shut, and pinned.
// The search then loads the chosen b with the a it settled to, and both
// loops run settle_words words more before done.
//
// The search's own time-out is the words it needs, computed from the
// registers at its start, plus one code's words and a fixed margin; a
// search that runs past it stops where it is.
module delquar_tap_search #(
  parameter int OWN_LATENCY = 2,  // the DAC code register and the word capture, on top of drain_words
  parameter int MARGIN_WORDS = 256
) (
  input  logic              clock,
  input  logic              reset_n,
  input  logic              restart,            // training starts again
  input  logic              start,              // the tap step begins
  input  logic [4:0]        feedback_limit,
  input  logic [4:0]        search_step,
  input  logic [4:0]        search_fine,
  input  logic [15:0]       settle_words,
  input  logic [15:0]       edge_words,
  input  logic [3:0]        edge_average,
  input  logic [7:0]        edge_share,
  input  logic [7:0]        drain_words,
  input  logic [4:0]        feedforward_preset,
  input  logic [4:0]        feedforward_code,   // the tap loop's codes
  input  logic signed [7:0] upper_inner,        // tracked +1 and -1 levels
  input  logic signed [7:0] lower_inner,
  input  logic [255:0]      gray_bits,          // current word, position 0 first
  input  logic [15:0]       error_bits,         // sample of position 64w + 8i + 1 in bit 8w + i
  output logic              tracking,           // levels and the feed-forward tap may adapt
  output logic              edge_active,        // the error slicer sits at edge_level
  output logic signed [7:0] edge_level,
  output logic              coarse,             // the levels step coarsely again
  output logic              load,               // the tap loop takes the codes below
  output logic [4:0]        feedforward_load,
  output logic [4:0]        feedback_load,
  output logic              done,
  output logic              timed_out,
  output logic [4:0]        chosen_feedforward,  // the choice so far
  output logic [4:0]        chosen_feedback,
  output logic signed [15:0] best_figure
);
  typedef enum logic [3:0] {IDLE, SIZE, LOAD, SETTLE, EDGE, SCORE, CENTRE, SEEK, FINAL} search_state_t;
  search_state_t state;
  logic          finished;

  // Words of one searched code
  logic [9:0]  drain_total;
  logic [10:0] average_words;
  logic [17:0] edge_phase_words;
  logic [19:0] code_words;
  logic [3:0]  average_shift;
  assign average_shift = (edge_average > 4'd10) ? 4'd10 : edge_average;
  assign drain_total = 10'(drain_words) + 10'(OWN_LATENCY);
  assign average_words = 11'd1 << average_shift;
  assign edge_phase_words = 18'(drain_total) + 18'(edge_words) + 18'(average_words);
  assign code_words = 20'd2 + 20'(settle_words) + 20'(2 * edge_phase_words);

  logic [5:0] step;
  assign step = (search_step == 5'd0) ? 6'd1 : 6'(search_step);

  // Time-out
  logic [27:0] budget, words;
  logic [5:0]  size_code;
  logic [5:0]  size_fine;

  // Searched codes
  logic [5:0]  code;
  logic        fine_pass;
  logic [31:0] searched;
  logic [5:0]  fine_end;
  logic [15:0] count;

  // The search's comparison of two eye figures
  function automatic logic beats(logic signed [15:0] figure, logic signed [15:0] best);
    return figure > best;
  endfunction

  // Best so far, free and pinned apart
  logic signed [15:0] figure;
  logic               code_free;
  logic [4:0]         settled_feedforward;
  logic               edges_seen;   // a usable sample at each edge
  logic               score_free;
  logic signed [15:0] score;
  assign score_free = code_free && edges_seen;
  assign score = edges_seen ? figure : -16'sd32768;
  logic               free_valid, pinned_valid;
  logic signed [15:0] free_figure, pinned_figure;
  logic [4:0]         free_feedforward, free_feedback, pinned_feedforward, pinned_feedback;

  // Choice: the pinned code only when clearly better
  logic signed [15:0] free_margin;
  logic               pinned_chosen;
  assign free_margin = (free_figure > 0) ? (free_figure >>> 6) : 16'sd0;
  assign pinned_chosen = pinned_valid && (!free_valid || beats(pinned_figure, free_figure + free_margin));
  assign chosen_feedforward = pinned_chosen ? pinned_feedforward : free_feedforward;
  assign chosen_feedback = pinned_chosen ? pinned_feedback : free_feedback;
  assign best_figure = pinned_chosen ? pinned_figure : free_figure;

  // Edges: phase 0 drain, 1 track, 2 average
  logic              lower_edge;
  logic              upper_seen, lower_seen;
  logic [1:0]        edge_phase;
  logic signed [18:0] upper_sum, lower_sum;
  logic signed [19:0] edge_difference;
  assign edge_difference = 20'(upper_sum) - 20'(lower_sum);
  assign edges_seen = upper_seen && lower_seen;

  // Samples decided +1 (gray 11) or -1 (01); outside the edge is below the
  // upper one and above the lower one
  logic [15:0] edge_usable, outside;
  always_comb
    for (int word = 0; word < 2; word++)
      for (int position = 0; position < 8; position++) begin
        logic msb, lsb;
        msb = gray_bits[2*(64*word + 8*position + 1)];
        lsb = gray_bits[2*(64*word + 8*position + 1) + 1];
        edge_usable[8*word+position] = edge_active && edge_phase != 2'd0 && lsb && (msb != lower_edge);
        outside[8*word+position] = lower_edge ? error_bits[8*word+position] : !error_bits[8*word+position];
      end

  logic [4:0] usable_count, outside_count;
  delquar_count_ones #(.WIDTH(16)) usable_counter (.bits(edge_usable), .count(usable_count));
  delquar_count_ones #(.WIDTH(16)) outside_counter (.bits(edge_usable & outside), .count(outside_count));

  // Each sample outside weighs share, each inside one
  logic [7:0] share;
  assign share = (edge_share == 8'd0) ? 8'd1 : edge_share;

  // This word's counts and weights, applied the word after
  // The weights are registered here, not at the step, to keep the
  // product off the step's path (slow-corner setup, 8 ns word).
  logic              counted;
  logic [4:0]        counted_usable;
  logic [14:0]       counted_weight, counted_inside;
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      counted <= 1'b0;
      counted_usable <= '0;
      counted_weight <= '0;
      counted_inside <= '0;
    end else begin
      counted <= edge_active && edge_phase != 2'd0;
      counted_usable <= usable_count;
      counted_weight <= 15'(outside_count) * 15'(share);
      counted_inside <= 15'(usable_count - outside_count);
    end

  // Step decision
  logic signed [14:0] edge_accumulator, edge_sum;
  logic               step_out, step_in;
  assign edge_sum = edge_accumulator + counted_weight - counted_inside;
  assign step_out = (edge_sum >= $signed({7'b0, share}));
  assign step_in = (edge_sum <= -$signed({7'b0, share}));

  // Edge level after this word's step: out is away from the eye's centre
  logic              step_up, step_down;
  logic signed [7:0] edge_next;
  assign step_up = (step_out != step_in) && (step_out == lower_edge) && (edge_level != 8'sd127);
  assign step_down = (step_out != step_in) && (step_out != lower_edge) && (edge_level != -8'sd127);
  assign edge_next = step_up ? edge_level + 8'sd1 : step_down ? edge_level - 8'sd1 : edge_level;

  // Edge sum with this word's level, carry select
  // All three totals come from registers alone, so the late step only
  // picks one; adding edge_next itself put the 19-bit add behind the step.
  logic signed [18:0] edge_total, edge_total_up, edge_total_down, edge_total_next;
  assign edge_total = (lower_edge ? lower_sum : upper_sum) + 19'(edge_level);
  assign edge_total_up = edge_total + 19'sd1;
  assign edge_total_down = edge_total - 19'sd1;
  assign edge_total_next = step_up ? edge_total_up : step_down ? edge_total_down : edge_total;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      finished <= 1'b0;
      timed_out <= 1'b0;
      budget <= '0;
      words <= '0;
      size_code <= '0;
      size_fine <= '0;
      code <= '0;
      fine_pass <= 1'b0;
      searched <= '0;
      fine_end <= '0;
      count <= '0;
      free_valid <= 1'b0;
      pinned_valid <= 1'b0;
      free_figure <= '0;
      pinned_figure <= '0;
      free_feedforward <= '0;
      free_feedback <= '0;
      pinned_feedforward <= '0;
      pinned_feedback <= '0;
      code_free <= 1'b0;
      settled_feedforward <= '0;
      lower_edge <= 1'b0;
      upper_seen <= 1'b0;
      lower_seen <= 1'b0;
      edge_phase <= 2'd0;
      edge_level <= '0;
      edge_accumulator <= '0;
      upper_sum <= '0;
      lower_sum <= '0;
      load <= 1'b0;
      feedforward_load <= '0;
      feedback_load <= '0;
      coarse <= 1'b0;
    end else begin
      load <= 1'b0;
      coarse <= 1'b0;

      // Count the search's words against its budget
      if (state != IDLE && !finished) begin
        words <= words + 28'd1;
        if (state != SIZE && words >= budget) timed_out <= 1'b1;
      end

      // Apply the edge counts of the word before
      if (state == EDGE && edge_phase != 2'd0 && counted) begin
        edge_level <= edge_next;
        edge_accumulator <= (step_out || step_in) ? 15'sd0 : edge_sum;
        if (counted_usable != 5'd0) begin
          if (lower_edge) lower_seen <= 1'b1;
          else upper_seen <= 1'b1;
        end
        if (edge_phase == 2'd2) begin
          if (lower_edge) lower_sum <= edge_total_next;
          else upper_sum <= edge_total_next;
        end
      end

      if (restart) begin
        state <= IDLE;
        finished <= 1'b0;
        timed_out <= 1'b0;
      end else if (timed_out) begin
        // Stop where it is, so the failed state holds every code
      end else case (state)
        IDLE:
          if (start) begin
            // Size the budget: one code's words for each code to search
            state <= SIZE;
            words <= '0;
            budget <= 28'(settle_words) + 28'(code_words) + 28'(MARGIN_WORDS);
            size_code <= '0;
            size_fine <= 6'(search_fine) * 6'd2;
            searched <= '0;
            free_valid <= 1'b0;
            pinned_valid <= 1'b0;
            fine_pass <= 1'b0;
            code <= '0;
          end
        SIZE:
          if (size_code <= 6'(feedback_limit)) begin
            budget <= budget + 28'(code_words);
            size_code <= size_code + step;
          end else if (size_fine != 6'd0) begin
            budget <= budget + 28'(code_words);
            size_fine <= size_fine - 6'd1;
          end else state <= LOAD;
        LOAD: begin
          // This code with a from its preset; the levels step coarsely again
          load <= 1'b1;
          coarse <= 1'b1;
          feedforward_load <= feedforward_preset;
          feedback_load <= code[4:0];
          searched[code[4:0]] <= 1'b1;
          count <= '0;
          state <= SETTLE;
        end
        SETTLE:
          if (count + 16'd1 >= settle_words) begin
            // Freeze, note a, and go to the upper edge from the +1 level
            settled_feedforward <= feedforward_code;
            code_free <= (feedforward_code != 5'd0) && (feedforward_code != 5'd31);
            state <= EDGE;
            lower_edge <= 1'b0;
            upper_seen <= 1'b0;
            lower_seen <= 1'b0;
            edge_phase <= 2'd0;
            edge_level <= upper_inner;
            edge_accumulator <= '0;
            upper_sum <= '0;
            lower_sum <= '0;
            count <= '0;
          end else count <= count + 16'd1;
        EDGE: begin
          count <= count + 16'd1;
          case (edge_phase)
            2'd0:
              if (count + 16'd1 >= 16'(drain_total)) begin
                edge_phase <= 2'd1;
                count <= '0;
              end
            2'd1:
              if (count + 16'd1 >= edge_words) begin
                edge_phase <= 2'd2;
                count <= '0;
              end
            default:
              if (count + 16'd1 >= 16'(average_words)) begin
                count <= '0;
                edge_accumulator <= '0;
                if (!lower_edge) begin
                  // The lower edge from the -1 level
                  lower_edge <= 1'b1;
                  edge_phase <= 2'd0;
                  edge_level <= lower_inner;
                end else state <= SCORE;
              end
          endcase
        end
        SCORE: begin
          // Keep the better code of its kind, then the next one
          if (score_free && (!free_valid || beats(score, free_figure))) begin
            free_valid <= 1'b1;
            free_figure <= score;
            free_feedback <= code[4:0];
            free_feedforward <= settled_feedforward;
          end
          if (!score_free && (!pinned_valid || beats(score, pinned_figure))) begin
            pinned_valid <= 1'b1;
            pinned_figure <= score;
            pinned_feedback <= code[4:0];
            pinned_feedforward <= settled_feedforward;
          end
          if (!fine_pass && code + step <= 6'(feedback_limit)) begin
            code <= code + step;
            state <= LOAD;
          end else if (!fine_pass) state <= CENTRE;
          else begin
            code <= code + 6'd1;
            state <= SEEK;
          end
        end
        CENTRE: begin
          // Fine pass around the best coarse code
          fine_pass <= 1'b1;
          code <= (chosen_feedback > search_fine) ? 6'(chosen_feedback - search_fine) : 6'd0;
          fine_end <= (6'(chosen_feedback) + 6'(search_fine) > 6'(feedback_limit))
                      ? 6'(feedback_limit) : 6'(chosen_feedback) + 6'(search_fine);
          state <= SEEK;
        end
        SEEK:
          // Next code of the fine pass not yet searched
          if (code > fine_end) begin
            state <= FINAL;
            load <= 1'b1;
            coarse <= 1'b1;
            feedforward_load <= chosen_feedforward;
            feedback_load <= chosen_feedback;
            count <= '0;
          end else if (searched[code[4:0]]) code <= code + 6'd1;
          else state <= LOAD;
        FINAL:
          // Both loops settle at the chosen pair
          if (count + 16'd1 >= settle_words) finished <= 1'b1;
          else count <= count + 16'd1;
        default: state <= IDLE;
      endcase
    end

  // Figure: averaged upper edge less lower edge, in sixteenths of a code
  logic signed [23:0] figure_scaled;
  assign figure_scaled = 24'(edge_difference) <<< 4;
  always_comb figure = 16'(figure_scaled >>> average_shift);

  assign done = finished;
  assign tracking = (state == SETTLE) || (state == FINAL);
  assign edge_active = (state == EDGE);
endmodule
