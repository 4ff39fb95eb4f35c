`timescale 1ps/1fs

module samplers_model
  import slice_model_pkg::*;
(
  input  logic step_in,
  input  real  in_mv,
  input  real  crossing_ps,
  output logic decided,
  output int   bit_index,
  output logic bit_value
);

  real offset_mv, centre_ps, alpha, bit_phase_ps, dt;
  real tracked_mv, previous_mv;
  bit fine;

  initial begin
    decided = 1'b0;
    bit_index = -1;
    bit_value = 1'b0;
    fine = fine_view();
    dt = step_ps();
    offset_mv = lookup("sampler_offset_mv");
    centre_ps = lookup("sampler_centre_ps");
    // an aperture of 2.2 time constants (10 to 90 %) in the tracking latch
    alpha = pole_alpha(dt, lookup("sampler_aperture_ps") / 2.2);
    bit_phase_ps = lookup("channel_peak_ps") + (fine ? lookup("data_delay_ps") : 0.0);
    tracked_mv = 0.0;
    previous_mv = 0.0;
  end

  task automatic decide(input real instant_ps, input real value_mv);
    bit_index = $rtoi($floor((instant_ps - LEAD_IN_PS - bit_phase_ps) / BIT_PS + 0.5));
    bit_value = value_mv + offset_mv > 0.0;
    decided = ~decided;
  endtask

  // the coarse view steps on the nominal sampling instants, the fine view on the latch clock
  always @(posedge step_in or negedge step_in) begin
    real now, instant, fraction;
    now = $realtime;
    if (!fine) begin
      decide(now, in_mv);
    end else begin
      previous_mv = tracked_mv;
      tracked_mv += alpha * (in_mv - tracked_mv);
      instant = crossing_ps + centre_ps;
      instant += BIT_PS * $ceil((now - dt - instant) / BIT_PS);
      if (instant <= now && instant > now - dt) begin
        fraction = (instant - (now - dt)) / dt;
        decide(instant, previous_mv + fraction * (tracked_mv - previous_mv));
      end
    end
  end

endmodule
