`timescale 1ps/1fs

module slice_model
  import slice_model_pkg::*;
(
  input  real         vin_mvppd,
  input  real         chain_offset_mv,
  input  real         loop_offset_mv,
  input  real         noise_mv_rms,
  input  logic        rst_n,
  input  logic [5:0]  trim,
  input  logic        loop_en,
  output logic        ofs_hi, ofs_lo, sd_raw,
  output logic [31:0] d,
  output logic        clk312,
  output real         integrator_mv
);

  logic tick, pad_done, stage1_done, follower1_done, stage2_done, follower2_done;
  logic stage3_done, follower3_done, stage4_done, follower4_done, loop_done, rect_done, clock_done;
  logic decided, bit_value;
  int bit_index;
  real pad_mv, o1_mv, e1_mv, s2_mv, e2_mv, o3_mv, e3_mv, o4_mv, e4_mv;
  real dac_mv, sum_mv, injected_mv, noise_mv, sig_mv, crossing_ps, latch_clock_mv;
  real edge_mv, edge_slope, edge_crossing_ps;
  int unsigned noise_state;
  int dump_file;

  // xorshift32 and Box-Muller, so that both simulators draw the same sequence
  function automatic real uniform();
    noise_state ^= noise_state << 13;
    noise_state ^= noise_state >> 17;
    noise_state ^= noise_state << 5;
    return (real'(noise_state) + 1.0) / 4294967297.0;
  endfunction

  function automatic real normal();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(2.0 * 3.14159265358979 * uniform());
  endfunction

  // stage 1 sees the pad plus every input-referred injection
  assign injected_mv = chain_offset_mv + dac_mv + sum_mv + noise_mv;

  // zero crossing of the input-referred edge before each coarse sample, from its start at -T/2
  always @(edge_mv or edge_slope or injected_mv)
    edge_crossing_ps = edge_slope == 0.0 ? 0.0
                     : limit(-(edge_mv + injected_mv) / edge_slope, -BIT_PS / 2, BIT_PS / 2) + BIT_PS / 2;

  channel_model channel (.step_in(tick), .vin_mvppd, .pad_mv, .edge_mv, .edge_slope, .step_out(pad_done));

  la_stage_model #(.STAGE(1)) stage1 (.step_in(pad_done), .in_mv(pad_mv), .offset_mv(injected_mv), .out_mv(o1_mv), .step_out(stage1_done));
  ef_buf_model #(.FOLLOWER(1)) follower1 (.step_in(stage1_done), .in_mv(o1_mv), .out_mv(e1_mv), .step_out(follower1_done));
  la_stage_model #(.STAGE(2)) stage2 (.step_in(follower1_done), .in_mv(e1_mv), .offset_mv(0.0), .out_mv(s2_mv), .step_out(stage2_done));
  ef_buf_model #(.FOLLOWER(2)) follower2 (.step_in(stage2_done), .in_mv(s2_mv), .out_mv(e2_mv), .step_out(follower2_done));
  la_stage_model #(.STAGE(3)) stage3 (.step_in(follower2_done), .in_mv(e2_mv), .offset_mv(0.0), .out_mv(o3_mv), .step_out(stage3_done));
  ef_buf_model #(.FOLLOWER(3)) follower3 (.step_in(stage3_done), .in_mv(o3_mv), .out_mv(e3_mv), .step_out(follower3_done));
  la_stage_model #(.STAGE(4)) stage4 (.step_in(follower3_done), .in_mv(e3_mv), .offset_mv(0.0), .out_mv(o4_mv), .step_out(stage4_done));
  ef_buf_model #(.FOLLOWER(4)) follower4 (.step_in(stage4_done), .in_mv(o4_mv), .out_mv(e4_mv), .step_out(follower4_done));

  trim_dac_model dac (.trim, .offset_mv(dac_mv));
  sum_pair_model sum (.ctl_mv(integrator_mv), .offset_mv(sum_mv));
  ofs_amp_model loop (.step_in(follower4_done), .sense_mv(e4_mv), .crossing_ps(edge_crossing_ps), .added_offset_mv(loop_offset_mv), .loop_en,
                      .ctl_mv(integrator_mv), .step_out(loop_done));
  win_cmp_model window (.ctl_mv(integrator_mv), .ofs_hi, .ofs_lo);

  sd_rect_model rect (.step_in(stage2_done), .in_mv(s2_mv), .sig_mv, .step_out(rect_done));
  sd_cmp_model detect (.step_in(rect_done), .sig_mv, .sd_raw);

  clk_buf_model clock (.step_in(loop_done), .crossing_ps, .latch_clock_mv, .step_out(clock_done));
  samplers_model sampler (.step_in(stage4_done), .in_mv(o4_mv), .crossing_ps, .decided, .bit_index, .bit_value);
  deserializer_model deserializer (.decided, .bit_index, .bit_value, .rst_n, .d, .clk312);

  // time step: every picosecond in the fine view, on each bit's nominal sampling instant otherwise
  // The noise is drawn before the step, so that every block of the step sees the same draw.
  initial begin
    real dt, first;
    int unsigned seed;
    int slot, last_slot;
    tick = 1'b0;
    noise_mv = 0.0;
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    noise_state = seed * 32'h9e3779b9 + 32'h6d2b79f5;
    if (noise_state == 0)
      noise_state = 32'h6d2b79f5;
    dt = step_ps();
    first = fine_view() ? dt : LEAD_IN_PS + lookup("channel_peak_ps");
    first -= BIT_PS * $floor(first / BIT_PS);
    if (fine_view() || first == 0.0)
      first += dt;
    last_slot = -1;
    #(first);
    forever begin
      slot = $rtoi($floor($realtime / BIT_PS));
      if (slot != last_slot) begin
        last_slot = slot;
        noise_mv = noise_mv_rms > 0.0 ? noise_mv_rms * normal() : 0.0;
      end
      tick = ~tick;
      #(dt);
    end
  end

  // input ranges
  always @(posedge tick or negedge tick) begin
    assert (noise_mv_rms >= 0.0 && noise_mv_rms <= 20.0)
      else $error("slice_model: noise_mv_rms %f outside 0 to 20", noise_mv_rms);
    assert (chain_offset_mv >= -50.0 && chain_offset_mv <= 50.0)
      else $error("slice_model: chain_offset_mv %f outside +/-50", chain_offset_mv);
  end

  // waveform table in volts for the eye measurements, fine view only
  initial begin
    string path;
    dump_file = 0;
    if ($value$plusargs("dump=%s", path)) begin
      dump_file = $fopen(path, "w");
      if (dump_file == 0)
        $fatal(1, "slice_model: cannot write %s", path);
      $fdisplay(dump_file, "time padp padn s2p s2n o4p o4n e4p e4n clkp clkn");
    end
  end

  always @(posedge clock_done or negedge clock_done)
    if (dump_file != 0)
      $fdisplay(dump_file, "%.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e", $realtime * 1e-12,
                pad_mv * 5e-4, -pad_mv * 5e-4, s2_mv * 5e-4, -s2_mv * 5e-4, o4_mv * 5e-4, -o4_mv * 5e-4,
                e4_mv * 5e-4, -e4_mv * 5e-4, latch_clock_mv * 5e-4, -latch_clock_mv * 5e-4);

endmodule
