`timescale 1ps/1fs

// test bench of the model's tests: prints every word on clk312 and the flags at the end
module model_tb;

  real vin_mvppd, chain_offset_mv, loop_offset_mv, noise_mv_rms, integrator_mv;
  real stop_ns, hold_from_ns, hold_to_ns;
  logic rst_n, loop_en, ofs_hi, ofs_lo, sd_raw, clk312;
  logic [5:0] trim;
  logic [31:0] d;
  int code, held_edges;

  slice_model slice (.vin_mvppd, .chain_offset_mv, .loop_offset_mv, .noise_mv_rms, .rst_n, .trim, .loop_en,
                     .ofs_hi, .ofs_lo, .sd_raw, .d, .clk312, .integrator_mv);

  initial begin
    if (!$value$plusargs("vin_mvppd=%f", vin_mvppd)) vin_mvppd = 100.0;
    if (!$value$plusargs("noise_mv_rms=%f", noise_mv_rms)) noise_mv_rms = 0.0;
    if (!$value$plusargs("trim=%d", code)) code = 32;
    if (!$value$plusargs("stop_ns=%f", stop_ns)) stop_ns = 60.0;
    if (!$value$plusargs("hold_from_ns=%f", hold_from_ns)) hold_from_ns = 1e9;
    if (!$value$plusargs("hold_to_ns=%f", hold_to_ns)) hold_to_ns = 1e9;
    if (!$value$plusargs("chain_offset_mv=%f", chain_offset_mv)) chain_offset_mv = 0.0;
    loop_offset_mv = 0.0;
    trim = code[5:0];
    loop_en = 1'b1;
    held_edges = 0;
    rst_n = 1'b0;
    #5000 rst_n = 1'b1;
  end

  initial begin
    #(hold_from_ns * 1000.0 + 1) rst_n = 1'b0;
    #((hold_to_ns - hold_from_ns) * 1000.0) rst_n = 1'b1;
  end

  always @(posedge clk312) begin
    $display("word %0.1f %h", $realtime, d);
    if (!rst_n)
      held_edges++;
  end

  initial begin
    #(stop_ns * 1000.0);
    $display("held_edges = %0d", held_edges);
    $display("ofs_hi = %0d", ofs_hi);
    $display("ofs_lo = %0d", ofs_lo);
    $display("sd_raw = %0d", sd_raw);
    $display("integrator_mv = %.4f", integrator_mv);
    $finish;
  end

endmodule
