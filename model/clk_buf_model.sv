`timescale 1ps/1fs

module clk_buf_model
  import slice_model_pkg::*;
(
  input  logic step_in,
  output real  crossing_ps,
  output real  latch_clock_mv,
  output logic step_out
);

  localparam real SOURCE_HALF_EDGE_PS = 16.5;
  localparam real SWING_MV = 300.0;
  real phase_ps, delay_ps;

  // The default clock phase puts the latch decision on the model's nominal sampling instant.
  initial begin
    real nominal;
    delay_ps = lookup("clock_delay_ps");
    nominal = LEAD_IN_PS + lookup("channel_peak_ps") + lookup("data_delay_ps") - lookup("sampler_centre_ps");
    if (!$value$plusargs("clock_phase_ps=%f", phase_ps))
      phase_ps = nominal - delay_ps - SOURCE_HALF_EDGE_PS;
    crossing_ps = phase_ps + SOURCE_HALF_EDGE_PS + delay_ps;
    crossing_ps -= BIT_PS * $floor(crossing_ps / BIT_PS);
    latch_clock_mv = 0.0;
    step_out = 1'b0;
  end

  always @(posedge step_in or negedge step_in) begin
    latch_clock_mv = SWING_MV * $sin(3.14159265358979 * ($realtime - crossing_ps) / BIT_PS);
    step_out = ~step_out;
  end

endmodule
