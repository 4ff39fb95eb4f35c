`timescale 1ps/1fs

module trim_dac_model
  import slice_model_pkg::*;
(
  input  logic [5:0] trim,
  output real        offset_mv
);

  real code_mv [0:63];

  initial begin
    int fd, count;
    fd = table_open("dac_mv");
    count = table_length(fd, "dac_mv");
    if (count != 64)
      $fatal(1, "trim_dac_model: dac_mv holds %0d codes, 64 needed", count);
    for (int i = 0; i < 64; i++)
      code_mv[i] = table_next(fd, "dac_mv");
    $fclose(fd);
  end

  always @(trim) begin
    assert (!$isunknown(trim))
      else $error("trim_dac_model: trim code %b is unknown", trim);
    offset_mv = $isunknown(trim) ? 0.0 : code_mv[trim];
  end

endmodule
