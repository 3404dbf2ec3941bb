// Training sequencer
//
// Steps through bias settle, offset trim, level tracking, tap search and
// adaptation, and PRBS lock to ready, each step bounded by a time-out in
// units of timeout_scale words that ends in its own failure code. The tap
// step starts the search, which has its own time-out (failure 7); the
// step's own time-out counts from the search's end. A feed-forward code on
// a rail at the end of the step, or a feedback code on a rail that the
// search did not choose, ends training in failure 6 with every code held.
// Idle drops the data bias and freezes both loops; wake raises it, waits
// settle_words and drain_words, and returns to ready without training.
module delquar_sequencer #(
  parameter int SETTLE_UNITS = 8,
  parameter int TRIM_UNITS = 16,
  parameter int LEVEL_UNITS = 64,
  parameter int TAP_UNITS = 128,
  parameter int LOCK_UNITS = 16
) (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        train,          // start training (one-cycle pulse)
  input  logic        idle,
  input  logic        adapt,
  input  logic [15:0] settle_words,
  input  logic [15:0] drain_words,
  input  logic [15:0] timeout_scale,
  input  logic        activity,       // a line high in this word
  input  logic        trim_done,
  input  logic        trim_failed,
  input  logic        levels_settled,
  input  logic        taps_settled,
  input  logic        search_tracking, // the search lets the loops adapt
  input  logic        search_done,
  input  logic        search_timed_out,
  input  logic [4:0]  feedforward_code,
  input  logic [4:0]  feedback_code,
  input  logic [4:0]  chosen_feedback,
  input  logic        prbs_locked,
  output logic [3:0]  state,
  output logic [3:0]  failure,
  output logic        bias_enable,
  output logic        calibrate,
  output logic        restart,        // loops to their start values
  output logic        trim_start,
  output logic        search_start,
  output logic        level_enable,
  output logic        tap_enable,
  output logic        tracking,       // the error slicer follows the level loop
  output logic        checker_run,
  output logic        count_enable,
  output logic        ready
);
  localparam logic [3:0] OFF = 4'd0, SETTLE = 4'd1, TRIM = 4'd2, LEVELS = 4'd3, TAPS = 4'd4,
                         LOCK = 4'd5, READY = 4'd6, IDLE = 4'd7, WAKE = 4'd8, FAILED = 4'd15;

  logic [16:0] words;       // words since the state began, saturating
  logic        search_done_before;
  logic [15:0] unit_words;
  logic [7:0]  units;       // time-out units since the state began, saturating
  logic [7:0]  limit;
  logic [16:0] settled_at;  // registered: both counts come from registers
  logic        waited;
  assign waited = (words >= settled_at);

  always_comb
    case (state)
      SETTLE: limit = 8'(SETTLE_UNITS);
      TRIM: limit = 8'(TRIM_UNITS);
      LEVELS: limit = 8'(LEVEL_UNITS);
      TAPS: limit = 8'(TAP_UNITS);
      LOCK: limit = 8'(LOCK_UNITS);
      default: limit = 8'hff;
    endcase

  logic       timed_out;
  assign timed_out = (units >= limit) && (limit != 8'hff);

  // A tap on a rail that the search did not choose
  logic on_rail, search_ended;
  assign on_rail = (feedforward_code == 5'd0) || (feedforward_code == 5'd31)
                   || (((feedback_code == 5'd0) || (feedback_code == 5'd31)) && feedback_code != chosen_feedback);
  assign search_ended = search_done && !search_done_before;

  // Next state and the failure it sets
  logic [3:0] next_state;
  logic [3:0] next_failure;
  always_comb begin
    next_state = state;
    next_failure = failure;
    if (train) begin
      next_state = SETTLE;
      next_failure = 4'd0;
    end else case (state)
      SETTLE:
        if (waited && activity) next_state = TRIM;
        else if (timed_out) begin next_state = FAILED; next_failure = 4'd1; end
      TRIM:
        if (trim_done && trim_failed) begin next_state = FAILED; next_failure = 4'd2; end
        else if (trim_done) next_state = LEVELS;
        else if (timed_out) begin next_state = FAILED; next_failure = 4'd2; end
      LEVELS:
        if (levels_settled) next_state = TAPS;
        else if (timed_out) begin next_state = FAILED; next_failure = 4'd3; end
      TAPS:
        if (search_timed_out) begin next_state = FAILED; next_failure = 4'd7; end
        else if (search_done && on_rail) begin next_state = FAILED; next_failure = 4'd6; end
        else if (search_done && taps_settled) next_state = LOCK;
        else if (search_done && timed_out) begin next_state = FAILED; next_failure = 4'd4; end
      LOCK:
        if (prbs_locked) next_state = READY;
        else if (timed_out) begin next_state = FAILED; next_failure = 4'd5; end
      READY:
        if (idle) next_state = IDLE;
      IDLE:
        if (!idle) next_state = WAKE;
      WAKE:
        if (idle) next_state = IDLE;
        else if (waited) next_state = READY;
      default: ;
    endcase
  end

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state <= OFF;
      failure <= 4'd0;
      words <= '0;
      unit_words <= '0;
      units <= '0;
      settled_at <= '0;
      tracking <= 1'b0;
      trim_start <= 1'b0;
      search_start <= 1'b0;
      search_done_before <= 1'b0;
      bias_enable <= 1'b0;
      calibrate <= 1'b0;
      level_enable <= 1'b0;
      tap_enable <= 1'b0;
      checker_run <= 1'b0;
      count_enable <= 1'b0;
      ready <= 1'b0;
    end else begin
      state <= next_state;
      failure <= next_failure;
      settled_at <= 17'(settle_words) + 17'(drain_words);
      trim_start <= (next_state == TRIM) && (state != TRIM);
      search_start <= (next_state == TAPS) && (state != TAPS);
      search_done_before <= search_done;
      // Outputs of the next state, registered
      bias_enable <= (next_state != OFF) && (next_state != IDLE);
      calibrate <= (next_state == TRIM);
      level_enable <= (next_state == LEVELS) || (next_state == TAPS && search_tracking)
                      || (next_state == LOCK) || (next_state == READY && adapt);
      tap_enable <= (next_state == TAPS && search_tracking) || (next_state == LOCK)
                    || (next_state == READY && adapt);
      checker_run <= (next_state == LOCK) || (next_state == READY) || (next_state == IDLE)
                     || (next_state == WAKE);
      count_enable <= (next_state == READY);
      ready <= (next_state == READY);
      if (train) tracking <= 1'b0;
      else if (next_state == LEVELS) tracking <= 1'b1;
      // Count words and time-out units from the state's start, in the tap
      // step from the search's end
      if (next_state != state || train || (state == TAPS && search_ended)) begin
        words <= '0;
        unit_words <= '0;
        units <= '0;
      end else begin
        if (words != 17'h1ffff) words <= words + 17'd1;
        if (unit_words + 16'd1 >= timeout_scale) begin
          unit_words <= '0;
          if (units != 8'hff) units <= units + 8'd1;
        end else unit_words <= unit_words + 16'd1;
      end
    end

  assign restart = train;
endmodule
