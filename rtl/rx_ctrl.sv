module rx_ctrl (
  input  logic        clk312,
  input  logic        rst_n,
  input  logic [31:0] d,
  input  logic        ofs_hi,
  input  logic        ofs_lo,
  input  logic        sd_raw,

  output logic [5:0]  trim,
  output logic        loop_en,
  output logic        clk156,
  output logic [63:0] word,
  output logic        word_valid,

  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata
);

  logic        rst_sync_n;
  logic [63:0] pair;
  logic        run;
  logic        ofs_hi_sync, ofs_lo_sync, sd_sync;
  logic        signal;
  logic        locked;
  logic [15:0] errors;

  logic        enable, force_search, override, clear_errors;
  logic [5:0]  trim_reg;
  logic [15:0] sd_assert, sd_release, settle, settle_lit, bias, timeout, signal_timeout;

  logic [3:0]  state, cause;
  logic        trim_done, lit, pending;
  logic [6:0]  edge_hi, edge_lo;
  logic        trim_load;
  logic [5:0]  trim_value;

  // clk312 stops while rst_n is low, so reset is applied at once and released on the clock
  rx_reset_sync u_reset_sync (
    .clk_i  (clk312),
    .rst_ni (rst_n),
    .rst_no (rst_sync_n)
  );

  rx_gearbox u_gearbox (
    .clk312_i     (clk312),
    .rst_ni       (rst_sync_n),
    .d_i          (d),
    .run_i        (run),
    .clk156_o     (clk156),
    .pair_o       (pair),
    .word_o       (word),
    .word_valid_o (word_valid)
  );

  rx_sync #(
    .WIDTH (3)
  ) u_line_sync (
    .clk_i   (clk156),
    .rst_ni  (rst_sync_n),
    .async_i ({sd_raw, ofs_lo, ofs_hi}),
    .sync_o  ({sd_sync, ofs_lo_sync, ofs_hi_sync})
  );

  rx_debounce u_debounce (
    .clk_i           (clk156),
    .rst_ni          (rst_sync_n),
    .raw_i           (sd_sync),
    .assert_count_i  (sd_assert),
    .release_count_i (sd_release),
    .level_o         (signal)
  );

  rx_sequencer u_sequencer (
    .clk_i            (clk156),
    .rst_ni           (rst_sync_n),
    .enable_i         (enable),
    .force_search_i   (force_search),
    .override_i       (override),
    .trim_reg_i       (trim_reg),
    .settle_i         (settle),
    .settle_lit_i     (settle_lit),
    .bias_i           (bias),
    .timeout_i        (timeout),
    .signal_timeout_i (signal_timeout),
    .ofs_hi_i         (ofs_hi_sync),
    .ofs_lo_i         (ofs_lo_sync),
    .signal_i         (signal),
    .pair_i           (pair),
    .trim_o           (trim),
    .loop_en_o        (loop_en),
    .run_o            (run),
    .state_o          (state),
    .cause_o          (cause),
    .trim_done_o      (trim_done),
    .lit_o            (lit),
    .pending_o        (pending),
    .edge_hi_o        (edge_hi),
    .edge_lo_o        (edge_lo),
    .trim_load_o      (trim_load),
    .trim_value_o     (trim_value)
  );

  rx_prbs_check u_prbs_check (
    .clk_i    (clk156),
    .rst_ni   (rst_sync_n),
    .valid_i  (word_valid),
    .word_i   (word),
    .clear_i  (clear_errors),
    .locked_o (locked),
    .errors_o (errors)
  );

  rx_regs u_regs (
    .clk_i            (clk156),
    .rst_ni           (rst_sync_n),
    .addr_i           (reg_addr),
    .wdata_i          (reg_wdata),
    .we_i             (reg_we),
    .rdata_o          (reg_rdata),
    .state_i          (state),
    .cause_i          (cause),
    .trim_done_i      (trim_done),
    .lit_i            (lit),
    .signal_i         (signal),
    .pending_i        (pending),
    .locked_i         (locked),
    .edge_hi_i        (edge_hi),
    .edge_lo_i        (edge_lo),
    .errors_i         (errors),
    .trim_load_i      (trim_load),
    .trim_value_i     (trim_value),
    .enable_o         (enable),
    .force_search_o   (force_search),
    .override_o       (override),
    .clear_errors_o   (clear_errors),
    .trim_o           (trim_reg),
    .sd_assert_o      (sd_assert),
    .sd_release_o     (sd_release),
    .settle_o         (settle),
    .settle_lit_o     (settle_lit),
    .bias_o           (bias),
    .timeout_o        (timeout),
    .signal_timeout_o (signal_timeout)
  );

endmodule
