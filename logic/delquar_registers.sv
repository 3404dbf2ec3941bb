// Register block
//
// Sixteen-bit registers behind the synchronous port of the 125 MHz domain.
// A write takes effect at the clock edge with write_enable high; read_data
// is registered and valid the cycle after the address.
module delquar_registers (
  input  logic              clock,
  input  logic              reset_n,
  input  logic [7:0]        address,
  input  logic [15:0]       write_data,
  input  logic              write_enable,
  output logic [15:0]       read_data,
  // Control
  output logic              train,          // one-cycle pulse
  output logic              idle,
  output logic              adapt,
  output logic [4:0]        feedforward_preset,
  output logic [4:0]        feedback_preset,
  output logic              tap_write,      // one-cycle pulse with the codes below
  output logic [4:0]        feedforward_write,
  output logic [4:0]        feedback_write,
  output logic [3:0]        trim_code,
  output logic signed [7:0] error_level,
  output logic              clear_count,
  output logic [15:0]       settle_words,
  output logic [7:0]        drain_words,
  output logic [15:0]       timeout_scale,
  output logic [7:0]        level_average,
  output logic [7:0]        tap_average,
  output logic [7:0]        phase_words,
  output logic [7:0]        trim_words,
  output logic [4:0]        feedback_limit,
  output logic [4:0]        search_step,
  output logic [4:0]        search_fine,
  output logic [15:0]       search_settle_words,
  output logic [15:0]       edge_words,
  output logic [3:0]        edge_average,
  output logic [7:0]        edge_share,
  // Status
  input  logic              tracking,       // training owns the error level
  input  logic signed [7:0] tracked_level,
  input  logic [3:0]        state,
  input  logic [3:0]        failure,
  input  logic              ready,
  input  logic              prbs_locked,
  input  logic [4:0]        feedforward_code,
  input  logic [4:0]        feedback_code,
  input  logic [55:0]       dac_codes,
  input  logic [6:0][8:0]   offsets,
  input  logic signed [7:0] centre,
  input  logic signed [7:0] half_span,
  input  logic [15:0]       error_count,
  input  logic [6:0]        rotation,
  input  logic [8:0]        mismatches,
  input  logic [3:0][7:0]   levels,
  input  logic [15:0]       search_figure,
  input  logic [4:0]        chosen_feedforward,
  input  logic [4:0]        chosen_feedback
);
  localparam logic [7:0] CONTROL = 8'h00, STATUS = 8'h01, TAPS = 8'h02, PRESET = 8'h03,
                         TRIM = 8'h04, ERROR_LEVEL = 8'h05, DAC_BASE = 8'h08, OFFSET_BASE = 8'h10,
                         CENTRE = 8'h18, HALF_SPAN = 8'h19, ERROR_COUNT = 8'h1a,
                         SETTLE_WORDS = 8'h1b, DRAIN_WORDS = 8'h1c, TIMEOUT_SCALE = 8'h1d,
                         LEVEL_AVERAGE = 8'h21, TAP_AVERAGE = 8'h22, PHASE_WORDS = 8'h23,
                         TRIM_WORDS = 8'h24, ROTATION = 8'h25, MISMATCHES = 8'h26,
                         FEEDBACK_LIMIT = 8'h27, SEARCH_STEP = 8'h28, SEARCH_FINE = 8'h29,
                         SEARCH_SETTLE_WORDS = 8'h2a, EDGE_WORDS = 8'h2b, EDGE_AVERAGE = 8'h2c,
                         EDGE_SHARE = 8'h2d, SEARCH_FIGURE = 8'h2e, SEARCH_CODES = 8'h2f,
                         LEVEL_BASE = 8'h30;

  function automatic logic write_here(logic [7:0] register);
    return write_enable && (address == register);
  endfunction

  // Writable registers
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      train <= 1'b0;
      idle <= 1'b0;
      adapt <= 1'b1;
      feedforward_preset <= 5'd16;
      feedback_preset <= 5'd0;
      tap_write <= 1'b0;
      feedforward_write <= 5'd0;
      feedback_write <= 5'd0;
      trim_code <= 4'd8;
      error_level <= 8'sd64;
      clear_count <= 1'b0;
      settle_words <= 16'd32;
      drain_words <= 8'd5;
      timeout_scale <= 16'd256;
      level_average <= 8'd32;
      tap_average <= 8'd32;
      phase_words <= 8'd32;
      trim_words <= 8'd32;
      feedback_limit <= 5'd31;
      search_step <= 5'd4;
      search_fine <= 5'd3;
      search_settle_words <= 16'd384;
      edge_words <= 16'd96;
      edge_average <= 4'd6;
      edge_share <= 8'd31;
    end else begin
      train <= write_here(CONTROL) && write_data[0];
      tap_write <= write_here(TAPS);
      clear_count <= write_here(ERROR_COUNT);
      if (write_here(CONTROL)) begin
        idle <= write_data[1];
        adapt <= write_data[2];
      end
      if (write_here(TAPS)) begin
        feedforward_write <= write_data[4:0];
        feedback_write <= write_data[12:8];
      end
      if (write_here(PRESET)) begin
        feedforward_preset <= write_data[4:0];
        feedback_preset <= write_data[12:8];
      end
      if (write_here(TRIM)) trim_code <= write_data[3:0];
      // Training overwrites the level while it tracks
      if (tracking) error_level <= tracked_level;
      else if (write_here(ERROR_LEVEL)) error_level <= write_data[7:0];
      if (write_here(SETTLE_WORDS)) settle_words <= write_data;
      if (write_here(DRAIN_WORDS)) drain_words <= write_data[7:0];
      if (write_here(TIMEOUT_SCALE)) timeout_scale <= write_data;
      if (write_here(LEVEL_AVERAGE)) level_average <= write_data[7:0];
      if (write_here(TAP_AVERAGE)) tap_average <= write_data[7:0];
      if (write_here(PHASE_WORDS)) phase_words <= write_data[7:0];
      if (write_here(TRIM_WORDS)) trim_words <= write_data[7:0];
      if (write_here(FEEDBACK_LIMIT)) feedback_limit <= write_data[4:0];
      if (write_here(SEARCH_STEP)) search_step <= write_data[4:0];
      if (write_here(SEARCH_FINE)) search_fine <= write_data[4:0];
      if (write_here(SEARCH_SETTLE_WORDS)) search_settle_words <= write_data;
      if (write_here(EDGE_WORDS)) edge_words <= write_data;
      if (write_here(EDGE_AVERAGE)) edge_average <= write_data[3:0];
      if (write_here(EDGE_SHARE)) edge_share <= write_data[7:0];
    end

  // Read multiplexer
  logic [15:0] read_value;
  always_comb begin
    read_value = 16'h0000;
    case (address)
      CONTROL: read_value = {13'b0, adapt, idle, 1'b0};
      STATUS: read_value = {6'b0, prbs_locked, ready, failure, state};
      TAPS: read_value = {3'b0, feedback_code, 3'b0, feedforward_code};
      PRESET: read_value = {3'b0, feedback_preset, 3'b0, feedforward_preset};
      TRIM: read_value = {12'b0, trim_code};
      ERROR_LEVEL: read_value = 16'(error_level);
      CENTRE: read_value = 16'(centre);
      HALF_SPAN: read_value = 16'(half_span);
      ERROR_COUNT: read_value = error_count;
      SETTLE_WORDS: read_value = settle_words;
      DRAIN_WORDS: read_value = {8'b0, drain_words};
      TIMEOUT_SCALE: read_value = timeout_scale;
      LEVEL_AVERAGE: read_value = {8'b0, level_average};
      TAP_AVERAGE: read_value = {8'b0, tap_average};
      PHASE_WORDS: read_value = {8'b0, phase_words};
      TRIM_WORDS: read_value = {8'b0, trim_words};
      ROTATION: read_value = {9'b0, rotation};
      MISMATCHES: read_value = {7'b0, mismatches};
      FEEDBACK_LIMIT: read_value = {11'b0, feedback_limit};
      SEARCH_STEP: read_value = {11'b0, search_step};
      SEARCH_FINE: read_value = {11'b0, search_fine};
      SEARCH_SETTLE_WORDS: read_value = search_settle_words;
      EDGE_WORDS: read_value = edge_words;
      EDGE_AVERAGE: read_value = {12'b0, edge_average};
      EDGE_SHARE: read_value = {8'b0, edge_share};
      SEARCH_FIGURE: read_value = search_figure;
      SEARCH_CODES: read_value = {3'b0, chosen_feedback, 3'b0, chosen_feedforward};
      default: begin
        for (int slicer = 0; slicer < 7; slicer++) begin
          if (address == DAC_BASE + 8'(slicer)) read_value = {8'b0, dac_codes[8*slicer +: 8]};
          if (address == OFFSET_BASE + 8'(slicer)) read_value = 16'($signed(offsets[slicer]));
        end
        for (int level = 0; level < 4; level++)
          if (address == LEVEL_BASE + 8'(level)) read_value = 16'($signed(levels[level]));
      end
    endcase
  end

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) read_data <= '0;
    else read_data <= read_value;
endmodule
