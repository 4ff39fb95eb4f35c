`timescale 1ps / 1fs

module logic_tb;

  real         vin_mvppd = 0.0;
  real         chain_offset_mv = 0.0;
  real         loop_offset_mv = 0.0;
  real         noise_mv_rms = 0.0;
  real         integrator_mv;
  logic        rst_n = 1'b1;

  logic [5:0]  trim;
  logic        loop_en, ofs_hi, ofs_lo, sd_raw, clk312;
  logic [31:0] d_line, d;
  logic        clk156, word_valid;
  logic [63:0] word;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;

  logic        inject = 1'b0;
  int          squelch_words = 0;
  int          valid_words = 0;

  slice_model model (
    .vin_mvppd, .chain_offset_mv, .loop_offset_mv, .noise_mv_rms, .rst_n, .trim, .loop_en,
    .ofs_hi, .ofs_lo, .sd_raw, .d (d_line), .clk312, .integrator_mv
  );

  assign d = d_line ^ {31'd0, inject};

  rx_ctrl dut (
    .clk312, .rst_n, .d, .ofs_hi, .ofs_lo, .sd_raw, .trim, .loop_en, .clk156, .word, .word_valid,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata
  );

  function automatic real plus_real(string name, real fallback);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) begin
      value = fallback;
    end
    return value;
  endfunction

  function automatic int plus_int(string name, int fallback);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) begin
      value = fallback;
    end
    return value;
  endfunction

  task automatic write_register(input logic [3:0] address, input int value);
    if (value >= 0) begin
      @(negedge clk156);
      reg_addr  = address;
      reg_wdata = value[15:0];
      reg_we    = 1'b1;
      @(negedge clk156);
      reg_we    = 1'b0;
    end
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] value);
    @(negedge clk156);
    reg_addr = address;
    @(negedge clk156);
    value = reg_rdata;
  endtask

  // state trace
  logic [3:0] state_seen = 4'hf;
  always @(posedge clk156) begin
    logic [3:0] state;
    state = dut.u_sequencer.state_q;
    if (state != state_seen) begin
      state_seen = state;
      $display("trace %.3f state %0d cause %0d trim %0d reg %0d lit %0d pending %0d edges %0d %0d",
               $realtime / 1e6, state, dut.u_sequencer.cause_q, trim, dut.u_regs.trim_q,
               dut.u_sequencer.lit_q, dut.u_sequencer.pending_q, dut.u_sequencer.edge_hi_q,
               dut.u_sequencer.edge_lo_q);
    end
  end

  // trim code and window flags
  logic [8:0] code_seen = '1;
  always @(posedge clk156) begin
    if ({1'b0, trim, ofs_hi, ofs_lo} != code_seen) begin
      code_seen = {1'b0, trim, ofs_hi, ofs_lo};
      $display("trace %.3f code %0d flags %0d %0d", $realtime / 1e6, trim, ofs_hi, ofs_lo);
    end
  end

  // codes that toggled in the lit check
  always @(dut.u_sequencer.toggles_q) begin
    if (dut.u_sequencer.toggles_q != 0) begin
      $display("trace %.3f toggles %0d", $realtime / 1e6, dut.u_sequencer.toggles_q);
    end
  end

  // squelch holds the word at zero
  always @(posedge clk156) begin
    #1;
    if (word_valid) begin
      valid_words++;
    end else if (word != '0) begin
      squelch_words++;
    end
  end

  // amplitude schedule
  initial begin
    real start_us [4];
    real amplitude [4];
    amplitude[0] = plus_real("amp0", 0.0);
    start_us[0]  = 0.0;
    for (int k = 1; k < 4; k++) begin
      amplitude[k] = plus_real($sformatf("amp%0d", k), amplitude[k-1]);
      start_us[k]  = plus_real($sformatf("t%0d_us", k), 1.0e9);
    end
    chain_offset_mv = plus_real("chain_mv", 0.0);
    loop_offset_mv  = plus_real("loop_mv", 0.0);
    noise_mv_rms    = plus_real("noise_mv", 0.0);
    vin_mvppd = amplitude[0];
    for (int k = 1; k < 4; k++) begin
      #((start_us[k] - start_us[k-1]) * 1e6);
      vin_mvppd = amplitude[k];
      $display("trace %.3f amplitude %.1f", $realtime / 1e6, vin_mvppd);
    end
  end

  // pair phase on the model's word grid, from the first clk156 edge
  initial begin
    @(posedge dut.rst_sync_n);
    @(posedge clk156);
    $display("pair_phase = %0d", $rtoi($floor($realtime / 3200.0)) % 2);
  end

  // one wrong bit
  initial begin
    real inject_us;
    inject_us = plus_real("inject_us", -1.0);
    if (inject_us > 0.0) begin
      #(inject_us * 1e6);
      @(negedge clk312);
      inject = 1'b1;
      @(negedge clk312);
      inject = 1'b0;
      $display("trace %.3f injected", $realtime / 1e6);
    end
  end

  // reset with the clock stopped, then the settings
  initial begin
    logic [15:0] status, code, edges, errors;
    real stop_us;
    int  control;

    stop_us = plus_real("stop_us", 200.0);
    #1000 rst_n = 1'b0;
    #(plus_real("release_ns", 20.0) * 1e3) rst_n = 1'b1;

    wait (dut.rst_sync_n === 1'b1);
    control = plus_int("override", 0) != 0 ? 5 : -1;
    write_register(4'h2, plus_int("trim_reg", -1));
    write_register(4'h5, plus_int("sd_assert", -1));
    write_register(4'h6, plus_int("sd_release", -1));
    write_register(4'h7, plus_int("settle", -1));
    write_register(4'h8, plus_int("settle_lit", -1));
    write_register(4'h9, plus_int("bias", -1));
    write_register(4'ha, plus_int("timeout", -1));
    write_register(4'hb, plus_int("signal_timeout", -1));
    write_register(4'h0, control);

    // clear the error count once the data are back
    if (plus_real("clear_us", -1.0) > 0.0) begin
      #(plus_real("clear_us", -1.0) * 1e6 - $realtime);
      write_register(4'h0, plus_int("override", 0) != 0 ? 13 : 9);
      $display("trace %.3f errors cleared", $realtime / 1e6);
    end

    #(stop_us * 1e6 - $realtime);
    read_register(4'h1, status);
    read_register(4'h2, code);
    read_register(4'h3, edges);
    read_register(4'h4, errors);
    $display("final_state = %0d", status[3:0]);
    $display("final_cause = %0d", status[7:4]);
    $display("final_trim_done = %0d", status[8]);
    $display("final_lit = %0d", status[9]);
    $display("final_signal = %0d", status[10]);
    $display("final_pending = %0d", status[11]);
    $display("final_locked = %0d", status[12]);
    $display("final_code = %0d", code[5:0]);
    $display("final_trim = %0d", trim);
    $display("final_edge_hi = %0d", edges[6:0]);
    $display("final_edge_lo = %0d", edges[14:8]);
    $display("final_errors = %0d", errors);
    $display("final_integrator_mv = %.3f", integrator_mv);
    $display("final_ofs_hi = %0d", ofs_hi);
    $display("final_ofs_lo = %0d", ofs_lo);
    $display("squelch_words = %0d", squelch_words);
    $display("valid_words = %0d", valid_words);
    $finish;
  end

endmodule
