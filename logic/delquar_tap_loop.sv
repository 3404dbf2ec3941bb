// Tap adaptation
//
// Sign-sign LMS of the feed-forward tap on the usable error samples (the
// symbols decided at the level that the error slicer tracks). In tap
// values a <- a - mu sign(e) sign(d[k-1]); code c is tap value -0.5 c/31,
// so a falling tap value is a rising code. Each product adds to the
// accumulator; at +average or -average the code moves one step and the
// accumulator clears. Until the tap has turned REVERSALS times (settled)
// it steps at a quarter of average. 4 average usable samples with no full
// accumulator count as a turn too, since a noiseless PRBS can balance the
// samples at one code for ever. A push against a rail is no turn and ends
// such a stretch, so a pinned tap never counts as settled (design review
// R17). The feedback
// code is not adapted: the tap search chooses it and it holds in ready.
// The counts of a word are registered and applied the word after, for
// timing; nothing is applied while frozen.
module delquar_tap_loop #(
  parameter int REVERSALS = 2  // direction changes that count as settled
) (
  input  logic         clock,
  input  logic         reset_n,
  input  logic         load,              // both codes from the values below
  input  logic [4:0]   feedforward_load,
  input  logic [4:0]   feedback_load,
  input  logic         enable,
  input  logic [7:0]   average,
  input  logic [255:0] gray_bits,         // current word, position 0 first
  input  logic [15:0]  error_bits,
  input  logic [15:0]  usable,            // from the level loop
  output logic [4:0]   feedforward_code,
  output logic [4:0]   feedback_code,
  output logic         settled
);
  // Sign of d[k-1] for each error sample: 1 positive
  logic [15:0] sign_one;
  always_comb
    for (int word = 0; word < 2; word++)
      for (int position = 0; position < 8; position++)
        sign_one[8*word+position] = gray_bits[2*(64*word + 8*position)];

  // Products sign(e) sign(d[k-1]): 1 when positive
  logic [4:0] usable_count, positive_one;
  delquar_count_ones #(.WIDTH(16)) usable_counter (.bits(usable), .count(usable_count));
  delquar_count_ones #(.WIDTH(16)) one_counter (.bits(usable & ~(error_bits ^ sign_one)), .count(positive_one));

  // This word's counts, applied the word after, for timing
  logic       counted;
  logic [4:0] counted_usable, counted_one;
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      counted <= 1'b0;
      counted_usable <= '0;
      counted_one <= '0;
    end else begin
      counted <= enable && !load;
      counted_usable <= usable_count;
      counted_one <= positive_one;
    end

  logic signed [9:0] accumulator, sum, limit;
  assign sum = accumulator + $signed({4'b0, counted_one, 1'b0}) - $signed({5'b0, counted_usable});

  // A quarter of average until the tap has settled
  logic [1:0] reversals;
  logic [7:0] steps;
  assign steps = (reversals < 2'(REVERSALS)) ? {2'b0, average[7:2]} : average;
  assign limit = (steps == 8'd0) ? 10'sd1 : $signed({2'b0, steps});

  // Usable samples since the accumulator was last full
  logic [9:0]  quiet;
  logic [10:0] quiet_sum;
  logic        balanced;
  assign quiet_sum = 11'(quiet) + 11'(counted_usable);
  assign balanced = (quiet_sum >= {1'b0, average, 2'b00});

  // Code step: a positive product lowers a, so the code rises
  logic moved, direction;  // a step taken since load, and its direction up
  logic stepping, up, at_rail;
  always_comb begin
    stepping = (sum >= limit || sum <= -limit);
    up = (sum > 0);
    at_rail = up ? (feedforward_code == 5'd31) : (feedforward_code == 5'd0);
  end

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      feedforward_code <= 5'd16;
      feedback_code <= 5'd0;
      accumulator <= '0;
      reversals <= '0;
      moved <= 1'b0;
      direction <= 1'b0;
      quiet <= '0;
    end else if (load) begin
      feedforward_code <= feedforward_load;
      feedback_code <= feedback_load;
      accumulator <= '0;
      reversals <= '0;
      moved <= 1'b0;
      quiet <= '0;
    end else if (counted && enable) begin
      quiet <= (stepping || balanced) ? 10'd0 : quiet_sum[9:0];
      if (!stepping && balanced && reversals != 2'd3) reversals <= reversals + 2'd1;
      if (stepping) begin
        if (!at_rail) begin
          // Turn: a step against the last one
          if (moved && direction != up && reversals != 2'd3) reversals <= reversals + 2'd1;
          feedforward_code <= up ? feedforward_code + 5'd1 : feedforward_code - 5'd1;
          moved <= 1'b1;
          direction <= up;
        end
        accumulator <= '0;
      end else accumulator <= sum;
    end

  assign settled = (reversals >= 2'(REVERSALS));
endmodule
