// Word aligner
//
// Rotates the 128-symbol word, taken from the previous and current words,
// by one symbol for each slip that the PRBS checker asks for.
module delquar_aligner (
  input  logic         clock,
  input  logic         reset_n,
  input  logic         restart,
  input  logic         slip,
  input  logic [255:0] gray_bits,      // current word, position 0 first
  output logic [255:0] aligned_bits,
  output logic [6:0]   rotation
);
  localparam int SYMBOLS = 128;

  // Symbol window, previous word first
  logic [255:0] previous_bits;
  logic [1:0] window [2*SYMBOLS];
  always_comb
    for (int position = 0; position < SYMBOLS; position++) begin
      window[position] = previous_bits[2*position +: 2];
      window[SYMBOLS+position] = gray_bits[2*position +: 2];
    end

  // Shift by 64, 32 .. 1 symbols, keeping only what later stages read
  logic [1:0] stage6 [SYMBOLS+63];
  logic [1:0] stage5 [SYMBOLS+31];
  logic [1:0] stage4 [SYMBOLS+15];
  logic [1:0] stage3 [SYMBOLS+7];
  logic [1:0] stage2 [SYMBOLS+3];
  logic [1:0] stage1 [SYMBOLS+1];
  logic [255:0] rotated;
  always_comb begin
    for (int n = 0; n < SYMBOLS + 63; n++) stage6[n] = rotation[6] ? window[n+64] : window[n];
    for (int n = 0; n < SYMBOLS + 31; n++) stage5[n] = rotation[5] ? stage6[n+32] : stage6[n];
    for (int n = 0; n < SYMBOLS + 15; n++) stage4[n] = rotation[4] ? stage5[n+16] : stage5[n];
    for (int n = 0; n < SYMBOLS + 7; n++) stage3[n] = rotation[3] ? stage4[n+8] : stage4[n];
    for (int n = 0; n < SYMBOLS + 3; n++) stage2[n] = rotation[2] ? stage3[n+4] : stage3[n];
    for (int n = 0; n < SYMBOLS + 1; n++) stage1[n] = rotation[1] ? stage2[n+2] : stage2[n];
    for (int n = 0; n < SYMBOLS; n++) rotated[2*n +: 2] = rotation[0] ? stage1[n+1] : stage1[n];
  end

  // Word pipeline, no reset needed
  always_ff @(posedge clock) begin
    previous_bits <= gray_bits;
    aligned_bits <= rotated;
  end

  // Rotation
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) rotation <= '0;
    else if (restart) rotation <= '0;
    else if (slip) rotation <= rotation + 7'd1;
endmodule
