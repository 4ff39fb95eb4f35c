module rx_debounce (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        raw_i,
  input  logic [15:0] assert_count_i,
  input  logic [15:0] release_count_i,
  output logic        level_o
);

  logic        level_q, level_d;
  logic [15:0] count_q, count_d;

  always_comb begin
    level_d = level_q;
    count_d = '0;

    if (raw_i != level_q) begin
      if (count_q >= (level_q ? release_count_i : assert_count_i)) begin
        level_d = raw_i;
      end else begin
        count_d = count_q + 16'd1;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      level_q <= 1'b0;
      count_q <= '0;
    end else begin
      level_q <= level_d;
      count_q <= count_d;
    end
  end

  assign level_o = level_q;

endmodule
