module rx_sequencer #(
  parameter int WATCH_WORDS = 32,
  parameter int WINDOW_MAX  = 9  // widest dark window
) (
  input  logic clk_i,
  output logic cut_o
);

  // a window cut by an end of the range is kept with two to WINDOW_MAX codes in range
  assign cut_o = 7'(WINDOW_MAX) > 7'd2;

endmodule
