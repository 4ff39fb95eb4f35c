`timescale 1ps/1fs

module ef_buf_model
  import slice_model_pkg::*;
#(
  parameter int FOLLOWER = 1
) (
  input  logic step_in,
  input  real  in_mv,
  output real  out_mv,
  output logic step_out
);

  localparam int LINE = 64;
  real line [0:LINE-1];
  real gain, delay_steps;
  int written;

  initial begin
    step_out = 1'b0;
    out_mv = 0.0;
    written = 0;
    for (int i = 0; i < LINE; i++)
      line[i] = 0.0;
    gain = lookup($sformatf("follower%0d_gain", FOLLOWER));
    delay_steps = fine_view() ? lookup($sformatf("follower%0d_delay_ps", FOLLOWER)) / step_ps() : 0.0;
    if (gain <= 0.0 || gain > 1.0)
      $fatal(1, "ef_buf_model %0d: gain %f outside 0 to 1", FOLLOWER, gain);
    if (delay_steps < 0.0 || delay_steps > LINE - 2)
      $fatal(1, "ef_buf_model %0d: delay of %f steps outside the line", FOLLOWER, delay_steps);
  end

  // delay line with linear interpolation between steps
  always @(posedge step_in or negedge step_in) begin
    int whole;
    real fraction, newer, older;
    line[written % LINE] = in_mv;
    whole = $rtoi(delay_steps);
    fraction = delay_steps - whole;
    newer = line[(written - whole + LINE) % LINE];
    older = line[(written - whole - 1 + LINE) % LINE];
    out_mv = gain * (newer + fraction * (older - newer));
    assert (out_mv <= 1000.0 && out_mv >= -1000.0)
      else $error("ef_buf_model %0d: output %f mV outside +/-1000 mV", FOLLOWER, out_mv);
    written++;
    step_out = ~step_out;
  end

endmodule
