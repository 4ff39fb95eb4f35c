`timescale 1ns / 1ps

module table_line #(
  parameter realtime DELAY = 20ns
) (
  input  logic [5:0] trim,
  output logic       ofs_hi,
  output logic       ofs_lo
);

  logic table_hi [64];
  logic table_lo [64];

  initial begin
    string path;
    int    file, code, hi, lo, fields, row;

    if (!$value$plusargs("table=%s", path)) begin
      $fatal(1, "error: no +table=PATH given");
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $fatal(1, "error: cannot open %s", path);
    end
    for (row = 0; row < 64; row++) begin
      fields = $fscanf(file, " %d %d %d", code, hi, lo);
      if (fields != 3 || code != row || hi < 0 || hi > 1 || lo < 0 || lo > 1) begin
        $fatal(1, "error: row %0d of %s is not 'code ofs_hi ofs_lo'", row, path);
      end
      table_hi[row] = hi[0];
      table_lo[row] = lo[0];
    end
    $fclose(file);
  end

  // quasi-static loop, the flags follow the code
  always @(trim) begin
    ofs_hi <= #DELAY table_hi[trim];
    ofs_lo <= #DELAY table_lo[trim];
  end

endmodule
