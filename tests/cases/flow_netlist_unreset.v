module rx_ctrl (clk312, rst_n, d, ofs_hi, ofs_lo, sd_raw, trim, loop_en, clk156, word, word_valid, reg_addr,
                reg_wdata, reg_we, reg_rdata);
  input clk312;
  input rst_n;
  input [31:0] d;
  input ofs_hi;
  input ofs_lo;
  input sd_raw;
  output [5:0] trim;
  output loop_en;
  output clk156;
  output [63:0] word;
  output word_valid;
  input [3:0] reg_addr;
  input [15:0] reg_wdata;
  input reg_we;
  output [15:0] reg_rdata;

  wire high;

  sg13g2_tiehi tie (.L_HI(high));
  sg13g2_dfrbpq_1 cleared (.CLK(clk312), .D(d[0]), .RESET_B(rst_n), .Q(word[0]));
  sg13g2_dfrbpq_1 uncleared (.CLK(clk312), .D(d[1]), .RESET_B(high), .Q(word[1]));

  assign trim = 6'd32;
  assign loop_en = 1'b0;
  assign clk156 = 1'b0;
  assign word[63:2] = 62'd0;
  assign word_valid = 1'b0;
  assign reg_rdata = 16'd0;
endmodule
