`timescale 1ps/1fs

module la_stage_model
  import slice_model_pkg::*;
#(
  parameter int STAGE = 1
) (
  input  logic step_in,
  input  real  in_mv,
  input  real  offset_mv,
  output real  out_mv,
  output logic step_out
);

  real gain, swing_mv, alpha1, alpha2;
  real first;

  initial begin
    real dt;
    step_out = 1'b0;
    out_mv = 0.0;
    first = 0.0;
    dt = step_ps();
    gain = lookup($sformatf("stage%0d_gain", STAGE));
    swing_mv = lookup($sformatf("stage%0d_swing_mv", STAGE));
    alpha1 = pole_alpha(dt, lookup($sformatf("stage%0d_pole1_ps", STAGE)));
    alpha2 = pole_alpha(dt, lookup($sformatf("stage%0d_pole2_ps", STAGE)));
    if (gain <= 1.0 || swing_mv <= 0.0)
      $fatal(1, "la_stage_model %0d: gain %f and swing %f mV must be positive", STAGE, gain, swing_mv);
  end

  // limiting pair, then the collector and the next input's poles
  always @(posedge step_in or negedge step_in) begin
    real drive;
    drive = swing_mv * $tanh(gain * (in_mv + offset_mv) / swing_mv);
    first += alpha1 * (drive - first);
    out_mv += alpha2 * (first - out_mv);
    assert (out_mv <= swing_mv && out_mv >= -swing_mv)
      else $error("la_stage_model %0d: output %f mV beyond its swing", STAGE, out_mv);
    step_out = ~step_out;
  end

endmodule
