module rx_regs #(
  parameter logic [15:0] SD_ASSERT_RESET      = 16'd512,
  parameter logic [15:0] SD_RELEASE_RESET     = 16'd32,
  parameter logic [15:0] SETTLE_RESET         = 16'd625,
  parameter logic [15:0] SETTLE_LIT_RESET     = 16'd1250,
  parameter logic [15:0] BIAS_RESET           = 16'd1563,
  parameter logic [15:0] TIMEOUT_RESET        = 16'd64,
  parameter logic [15:0] SIGNAL_TIMEOUT_RESET = 16'hffff
) (
  input  logic        clk_i,
  input  logic        rst_ni,

  // bus
  input  logic [3:0]  addr_i,
  input  logic [15:0] wdata_i,
  input  logic        we_i,
  output logic [15:0] rdata_o,

  // status
  input  logic [3:0]  state_i,
  input  logic [3:0]  cause_i,
  input  logic        trim_done_i,
  input  logic        lit_i,
  input  logic        signal_i,
  input  logic        pending_i,
  input  logic        locked_i,
  input  logic [6:0]  edge_hi_i,
  input  logic [6:0]  edge_lo_i,
  input  logic [15:0] errors_i,
  input  logic        trim_load_i,
  input  logic [5:0]  trim_value_i,

  // control and settings
  output logic        enable_o,
  output logic        force_search_o,
  output logic        override_o,
  output logic        clear_errors_o,
  output logic [5:0]  trim_o,
  output logic [15:0] sd_assert_o,
  output logic [15:0] sd_release_o,
  output logic [15:0] settle_o,
  output logic [15:0] settle_lit_o,
  output logic [15:0] bias_o,
  output logic [15:0] timeout_o,
  output logic [15:0] signal_timeout_o
);

  localparam logic [3:0] ADDR_CONTROL        = 4'h0;
  localparam logic [3:0] ADDR_STATUS         = 4'h1;
  localparam logic [3:0] ADDR_TRIM           = 4'h2;
  localparam logic [3:0] ADDR_EDGES          = 4'h3;
  localparam logic [3:0] ADDR_ERRORS         = 4'h4;
  localparam logic [3:0] ADDR_SD_ASSERT      = 4'h5;
  localparam logic [3:0] ADDR_SD_RELEASE     = 4'h6;
  localparam logic [3:0] ADDR_SETTLE         = 4'h7;
  localparam logic [3:0] ADDR_SETTLE_LIT     = 4'h8;
  localparam logic [3:0] ADDR_BIAS           = 4'h9;
  localparam logic [3:0] ADDR_TIMEOUT        = 4'ha;
  localparam logic [3:0] ADDR_SIGNAL_TIMEOUT = 4'hb;

  logic        enable_q, override_q, force_search_q, clear_errors_q;
  logic [5:0]  trim_q;
  logic [15:0] sd_assert_q, sd_release_q, settle_q, settle_lit_q, bias_q, timeout_q, signal_timeout_q;
  logic [15:0] rdata_q, rdata_d;

  logic write_control, write_trim;

  assign write_control = we_i && addr_i == ADDR_CONTROL;
  assign write_trim    = we_i && addr_i == ADDR_TRIM;

  // writes
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      enable_q         <= 1'b1;
      override_q       <= 1'b0;
      force_search_q   <= 1'b0;
      clear_errors_q   <= 1'b0;
      trim_q           <= 6'd32;
      sd_assert_q      <= SD_ASSERT_RESET;
      sd_release_q     <= SD_RELEASE_RESET;
      settle_q         <= SETTLE_RESET;
      settle_lit_q     <= SETTLE_LIT_RESET;
      bias_q           <= BIAS_RESET;
      timeout_q        <= TIMEOUT_RESET;
      signal_timeout_q <= SIGNAL_TIMEOUT_RESET;
    end else begin
      force_search_q <= write_control && wdata_i[1];
      clear_errors_q <= write_control && wdata_i[3];

      if (write_control) begin
        enable_q   <= wdata_i[0];
        override_q <= wdata_i[2];
      end

      // a search result written by the sequencer takes priority over the bus
      if (trim_load_i) begin
        trim_q <= trim_value_i;
      end else if (write_trim) begin
        trim_q <= wdata_i[5:0];
      end

      if (we_i) begin
        unique case (addr_i)
          ADDR_SD_ASSERT:      sd_assert_q      <= wdata_i;
          ADDR_SD_RELEASE:     sd_release_q     <= wdata_i;
          ADDR_SETTLE:         settle_q         <= wdata_i;
          ADDR_SETTLE_LIT:     settle_lit_q     <= wdata_i;
          ADDR_BIAS:           bias_q           <= wdata_i;
          ADDR_TIMEOUT:        timeout_q        <= wdata_i;
          ADDR_SIGNAL_TIMEOUT: signal_timeout_q <= wdata_i;
          default: ;
        endcase
      end
    end
  end

  // reads, one cycle after the address
  always_comb begin
    unique case (addr_i)
      ADDR_CONTROL:        rdata_d = {13'd0, override_q, 1'b0, enable_q};
      ADDR_STATUS:         rdata_d = {3'd0, locked_i, pending_i, signal_i, lit_i, trim_done_i, cause_i, state_i};
      ADDR_TRIM:           rdata_d = {10'd0, trim_q};
      ADDR_EDGES:          rdata_d = {1'b0, edge_lo_i, 1'b0, edge_hi_i};
      ADDR_ERRORS:         rdata_d = errors_i;
      ADDR_SD_ASSERT:      rdata_d = sd_assert_q;
      ADDR_SD_RELEASE:     rdata_d = sd_release_q;
      ADDR_SETTLE:         rdata_d = settle_q;
      ADDR_SETTLE_LIT:     rdata_d = settle_lit_q;
      ADDR_BIAS:           rdata_d = bias_q;
      ADDR_TIMEOUT:        rdata_d = timeout_q;
      ADDR_SIGNAL_TIMEOUT: rdata_d = signal_timeout_q;
      default:             rdata_d = '0;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rdata_q <= '0;
    end else begin
      rdata_q <= rdata_d;
    end
  end

  assign rdata_o          = rdata_q;
  assign enable_o         = enable_q;
  assign force_search_o   = force_search_q;
  assign override_o       = override_q;
  assign clear_errors_o   = clear_errors_q;
  assign trim_o           = trim_q;
  assign sd_assert_o      = sd_assert_q;
  assign sd_release_o     = sd_release_q;
  assign settle_o         = settle_q;
  assign settle_lit_o     = settle_lit_q;
  assign bias_o           = bias_q;
  assign timeout_o        = timeout_q;
  assign signal_timeout_o = signal_timeout_q;

endmodule
