// Line table dump
module deser_lines_dump;
  import delquar_lines::*;

  // Print every data line and error line as the package gives it
  initial begin
    for (int line = 0; line < DATA_LINES; line++)
      $display("data %0d %0d %0d", line, line_slicer(line), line_symbol(line));
    for (int line = 0; line < ERROR_LINES; line++)
      $display("error %0d %0d", line, error_symbol(line));
    for (int slicer = 0; slicer < SLICERS; slicer++)
      for (int slot = 0; slot < SLOTS; slot++)
        for (int position = 0; position < TREE_OUTPUTS; position++)
          $display("index %0d %0d %0d %0d", slicer, slot, position,
                   line_index(slicer, slot, position));
    $finish;
  end
endmodule
