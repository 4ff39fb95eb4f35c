`timescale 1ps/1fs

module win_cmp_model
  import slice_model_pkg::*;
(
  input  real  ctl_mv,
  output logic ofs_hi,
  output logic ofs_lo
);

  real high_mv, low_mv;

  initial begin
    high_mv = lookup("win_hi_mv");
    low_mv = lookup("win_lo_mv");
    if (low_mv >= high_mv)
      $fatal(1, "win_cmp_model: window %f to %f mV is empty", low_mv, high_mv);
    ofs_hi = 1'b0;
    ofs_lo = 1'b0;
  end

  always @(ctl_mv) begin
    ofs_hi = ctl_mv > high_mv;
    ofs_lo = ctl_mv < low_mv;
  end

endmodule
