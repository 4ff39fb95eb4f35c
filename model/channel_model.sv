`timescale 1ps/1fs

module channel_model
  import slice_model_pkg::*;
(
  input  logic step_in,
  input  real  vin_mvppd,
  output real  pad_mv,
  output real  edge_mv,
  output real  edge_slope,
  output logic step_out
);

  // the coarse view also reads the pad half a bit earlier, on the edge between two samples
  localparam real EDGE_SPAN_PS = 10.0;
  localparam int PHASES = 3;
  localparam int HISTORY = 64;

  real pulse [0:MAX_TABLE-1];
  int pulse_count;
  real pulse_step_ps;
  int cursors;
  bit fine;

  // cursors of the last phases used, so that fixed phases cost no interpolation
  real cursor [0:PHASES-1][0:HISTORY-1];
  real cursor_phase_ps [0:PHASES-1];
  int next_slot;

  // source bits; index n is the n-th bit after the lead-in
  logic history [0:HISTORY-1];
  int newest;
  logic [6:0] state;

  initial begin
    int fd;
    step_out = 1'b0;
    pad_mv = 0.0;
    edge_mv = 0.0;
    edge_slope = 0.0;
    fine = fine_view();
    pulse_step_ps = lookup("channel_pulse_step_ps");
    fd = table_open("channel_pulse");
    pulse_count = table_length(fd, "channel_pulse");
    for (int i = 0; i < pulse_count; i++)
      pulse[i] = table_next(fd, "channel_pulse");
    $fclose(fd);
    cursors = $rtoi(pulse_count * pulse_step_ps / BIT_PS) + 2;
    if (cursors > HISTORY)
      $fatal(1, "channel_model: pulse of %0d bits is longer than the history", cursors);
    for (int slot = 0; slot < PHASES; slot++)
      cursor_phase_ps[slot] = -1.0;
    next_slot = 0;
    state = 7'h7f;
    newest = -1;
  end

  function automatic logic prbs_next();
    logic bit_new;
    bit_new = state[6] ^ state[5];
    state = {state[5:0], bit_new};
    return bit_new;
  endfunction

  function automatic real response(input real age_ps);
    real position, fraction;
    int index;
    if (age_ps < 0.0)
      return 0.0;
    position = age_ps / pulse_step_ps;
    index = $rtoi(position);
    if (index >= pulse_count - 1)
      return 0.0;
    fraction = position - index;
    return pulse[index] + fraction * (pulse[index + 1] - pulse[index]);
  endfunction

  function automatic int cursor_slot(input real phase);
    int slot;
    for (slot = 0; slot < PHASES; slot++)
      if (cursor_phase_ps[slot] == phase)
        return slot;
    slot = next_slot;
    next_slot = (next_slot + 1) % PHASES;
    cursor_phase_ps[slot] = phase;
    for (int j = 0; j < cursors; j++)
      cursor[slot][j] = response(phase + j * BIT_PS);
    return slot;
  endfunction

  // pad voltage per mVppd at time at_ps, from every bit whose edge has started
  function automatic real unit_pad(input real at_ps);
    int latest, slot;
    real sum;
    latest = $rtoi($floor((at_ps - LEAD_IN_PS) / BIT_PS));
    while (newest < latest) begin
      newest++;
      history[newest % HISTORY] = prbs_next();
    end
    slot = cursor_slot(at_ps - LEAD_IN_PS - latest * BIT_PS);
    sum = 0.0;
    for (int j = 0; j < cursors && latest - j >= 0; j++)
      sum += history[(latest - j) % HISTORY] ? cursor[slot][j] : -cursor[slot][j];
    return sum;
  endfunction

  always @(posedge step_in or negedge step_in) begin
    real now;
    now = $realtime;
    assert (vin_mvppd >= 0.0 && vin_mvppd <= 1000.0)
      else $error("channel_model: vin_mvppd %f outside 0 to 1000", vin_mvppd);
    pad_mv = vin_mvppd * unit_pad(now);
    assert (pad_mv <= vin_mvppd && pad_mv >= -vin_mvppd)
      else $error("channel_model: pad %f mV beyond the source's %f mVppd", pad_mv, vin_mvppd);
    if (!fine) begin
      real later, earlier;
      later = vin_mvppd * unit_pad(now - BIT_PS / 2 + EDGE_SPAN_PS / 2);
      earlier = vin_mvppd * unit_pad(now - BIT_PS / 2 - EDGE_SPAN_PS / 2);
      edge_mv = (later + earlier) / 2;
      edge_slope = (later - earlier) / EDGE_SPAN_PS;
    end
    step_out = ~step_out;
  end

endmodule
