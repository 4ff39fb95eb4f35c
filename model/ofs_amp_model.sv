`timescale 1ps/1fs

module ofs_amp_model
  import slice_model_pkg::*;
(
  input  logic step_in,
  input  real  sense_mv,
  input  real  crossing_ps,
  input  real  added_offset_mv,
  input  logic loop_en,
  output real  ctl_mv,
  output logic step_out
);

  real input_mv [0:MAX_TABLE-1];
  real current_ua [0:MAX_TABLE-1];
  int points;
  real cap_pf, leak_mohm, alpha, rail_hi_mv, rail_lo_mv, edge_area_mv_ps, dt;
  real filtered_mv, previous_mv;
  bit fine;

  initial begin
    int fd, count;
    step_out = 1'b0;
    ctl_mv = 0.0;
    filtered_mv = 0.0;
    previous_mv = 0.0;
    fine = fine_view();
    dt = step_ps();
    fd = table_open("loop_input_mv");
    points = table_length(fd, "loop_input_mv");
    for (int i = 0; i < points; i++)
      input_mv[i] = table_next(fd, "loop_input_mv");
    $fclose(fd);
    fd = table_open("loop_current_ua");
    count = table_length(fd, "loop_current_ua");
    if (count != points)
      $fatal(1, "ofs_amp_model: loop_current_ua holds %0d points, loop_input_mv %0d", count, points);
    for (int i = 0; i < points; i++)
      current_ua[i] = table_next(fd, "loop_current_ua");
    $fclose(fd);
    cap_pf = lookup("loop_cap_pf");
    leak_mohm = lookup("loop_leak_mohm");
    alpha = pole_alpha(dt, 1000.0 * lookup("loop_input_pole_ns"));
    rail_hi_mv = lookup("loop_rail_hi_mv");
    rail_lo_mv = lookup("loop_rail_lo_mv");
    edge_area_mv_ps = lookup("loop_edge_area_mv_ps");
    // +integrator_mv=X starts the integrator at a state found by an earlier run
    if ($value$plusargs("integrator_mv=%f", ctl_mv))
      ctl_mv = limit(ctl_mv, rail_lo_mv, rail_hi_mv);
    if (cap_pf <= 0.0 || leak_mohm <= 0.0 || rail_hi_mv <= 0.0 || rail_lo_mv >= 0.0)
      $fatal(1, "ofs_amp_model: integrator %f pF, leak %f Mohm, rails %f and %f mV", cap_pf, leak_mohm, rail_lo_mv, rail_hi_mv);
  end

  function automatic real output_current(input real drive_mv);
    int i;
    if (drive_mv <= input_mv[0])
      return current_ua[0];
    if (drive_mv >= input_mv[points - 1])
      return current_ua[points - 1];
    i = 0;
    while (i < points - 2 && drive_mv > input_mv[i + 1])
      i++;
    return current_ua[i] + (drive_mv - input_mv[i]) * (current_ua[i + 1] - current_ua[i]) / (input_mv[i + 1] - input_mv[i]);
  endfunction

  // bit average in the coarse view, input low-pass, transconductor into the leaky integrator, hold switch
  always @(posedge step_in or negedge step_in) begin
    real average_mv;
    assert (added_offset_mv >= -20.0 && added_offset_mv <= 20.0)
      else $error("ofs_amp_model: added loop offset %f mV outside +/-20 mV", added_offset_mv);
    average_mv = sense_mv;
    if ((sense_mv > 0.0) != (previous_mv > 0.0)) begin
      // A limited output moves its average only through the time of its zero crossings, so the coarse view
      // gives the part of the bit before the crossing the previous bit's level.
      if (!fine)
        average_mv += (previous_mv - sense_mv) * crossing_ps / BIT_PS;
      // The tanh stages are symmetric, so the chain's own duty distortion and edge asymmetry, measured on the
      // transistors with balanced data, are added as an area at each edge.
      average_mv += edge_area_mv_ps / dt;
    end
    previous_mv = sense_mv;
    filtered_mv += alpha * (average_mv - filtered_mv);
    assert (!$isunknown(loop_en))
      else $error("ofs_amp_model: loop_en is unknown");
    if (loop_en === 1'b1) begin
      real change;
      change = (output_current(filtered_mv - added_offset_mv) - ctl_mv / leak_mohm * 1e-3) * dt / cap_pf * 1e-3;
      assert (change <= rail_hi_mv - rail_lo_mv && change >= rail_lo_mv - rail_hi_mv)
        else $error("ofs_amp_model: integrator step %f mV crosses both rails", change);
      ctl_mv = limit(ctl_mv + change, rail_lo_mv, rail_hi_mv);
    end else begin
      ctl_mv = 0.0;
    end
    assert (ctl_mv >= rail_lo_mv && ctl_mv <= rail_hi_mv)
      else $error("ofs_amp_model: integrator %f mV outside its rails", ctl_mv);
    step_out = ~step_out;
  end

endmodule
