`timescale 1ps/1fs

module sd_cmp_model
  import slice_model_pkg::*;
(
  input  logic step_in,
  input  real  sig_mv,
  output logic sd_raw
);

  real assert_mv, release_mv;

  initial begin
    assert_mv = lookup("sd_assert_mv");
    release_mv = lookup("sd_release_mv");
    if (release_mv >= assert_mv)
      $fatal(1, "sd_cmp_model: release %f mV is not below assert %f mV", release_mv, assert_mv);
    sd_raw = 1'b0;
  end

  // hysteresis: the threshold follows the output
  always @(posedge step_in or negedge step_in) begin
    if (!sd_raw && sig_mv > assert_mv)
      sd_raw = 1'b1;
    else if (sd_raw && sig_mv < release_mv)
      sd_raw = 1'b0;
  end

endmodule
