// stand-in for rx_ctrl with the real ports: the word register has no reset and reg_rdata is
// left undriven, so the reset test must count 64 + 16 unknown bits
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

  always_ff @(posedge clk312 or negedge rst_n) begin
    if (!rst_n) begin
      clk156 <= 1'b0;
    end else begin
      clk156 <= !clk156;
    end
  end

  always_ff @(posedge clk312) begin
    word <= {d, d};
  end

  assign trim       = 6'd32;
  assign loop_en    = 1'b0;
  assign word_valid = 1'b0;

endmodule
