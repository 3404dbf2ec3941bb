// Slicer thresholds
//
// Each data threshold sits at the midpoint of its two neighbouring levels
// (design review R18): (L-3 + L-1)/2, (L-1 + L+1)/2 and (L+1 + L+3)/2, from
// levels in quarter codes rounded to the nearest code, the same for both
// phases, each plus its slicer's offset code. The error
// slicer sits at its level plus its own offset code. During the trim every
// slicer takes its search code alone. Codes clamp to +-127 and leave as
// sign and magnitude, bit 7 set for a positive threshold. The centre and
// half span of the outer levels are kept for the host.
module delquar_thresholds (
  input  logic              clock,
  input  logic              reset_n,
  input  logic              calibrate,
  input  logic [3:0][9:0]   levels,       // two's complement quarter codes: upper outer, upper inner, lower inner, lower outer
  input  logic signed [7:0] error_level,
  input  logic [6:0][8:0]   offsets,      // two's complement, or the search codes during the trim
  output logic [55:0]       dac_codes,
  output logic signed [7:0] centre,
  output logic signed [7:0] half_span
);
  logic signed [10:0] upper_outer, upper_inner, lower_inner, lower_outer;
  assign upper_outer = 11'($signed(levels[0]));
  assign upper_inner = 11'($signed(levels[1]));
  assign lower_inner = 11'($signed(levels[2]));
  assign lower_outer = 11'($signed(levels[3]));

  logic signed [10:0] outer_sum, outer_difference;
  assign outer_sum = upper_outer + lower_outer;
  assign outer_difference = upper_outer - lower_outer;
  assign centre = 8'(outer_sum >>> 3);
  assign half_span = 8'(outer_difference >>> 3);

  // Sums of neighbouring levels, registered for timing
  logic signed [10:0] lower_sum, middle_sum, upper_sum;
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      lower_sum <= '0;
      middle_sum <= '0;
      upper_sum <= '0;
    end else begin
      lower_sum <= lower_outer + lower_inner;
      middle_sum <= lower_inner + upper_inner;
      upper_sum <= upper_inner + upper_outer;
    end

  // Halve and take the code of the quarters, rounding a half away from
  // zero, so that the upper and lower thresholds round alike
  function automatic logic signed [9:0] half(logic signed [10:0] sum);
    return (sum < 0) ? -10'((11'sd4 - sum) >>> 3) : 10'((sum + 11'sd4) >>> 3);
  endfunction

  // Data targets, registered: a level step reaches the data thresholds two
  // words later, while the error slicer's switch and the trim codes take
  // the direct path
  logic signed [9:0] lower_target, middle_target, upper_target;
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      lower_target <= '0;
      middle_target <= '0;
      upper_target <= '0;
    end else begin
      lower_target <= half(lower_sum);
      middle_target <= half(middle_sum);
      upper_target <= half(upper_sum);
    end

  // Code of each slicer, two's complement
  logic signed [10:0] code [7];
  always_comb
    for (int slicer = 0; slicer < 7; slicer++) begin
      logic signed [9:0] target;
      case (slicer % 3)
        0: target = lower_target;
        1: target = middle_target;
        default: target = upper_target;
      endcase
      if (slicer == 6) target = 10'(error_level);
      if (calibrate) code[slicer] = 11'($signed(offsets[slicer]));
      else code[slicer] = 11'(target) + 11'($signed(offsets[slicer]));
    end

  // Clamp and convert, registered so that the codes never glitch
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) dac_codes <= {7{8'h80}};
    else
      for (int slicer = 0; slicer < 7; slicer++)
        if (code[slicer] > 11'sd127) dac_codes[8*slicer +: 8] <= 8'hff;
        else if (code[slicer] < -11'sd127) dac_codes[8*slicer +: 8] <= 8'h7f;
        else if (code[slicer] < 0) dac_codes[8*slicer +: 8] <= {1'b0, 7'(-code[slicer])};
        else dac_codes[8*slicer +: 8] <= {1'b1, 7'(code[slicer])};
endmodule
