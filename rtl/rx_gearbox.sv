module rx_gearbox (
  input  logic        clk312_i,
  input  logic        rst_ni,
  input  logic [31:0] d_i,
  input  logic        run_i,
  output logic        clk156_o,
  output logic [63:0] pair_o,
  output logic [63:0] word_o,
  output logic        word_valid_o
);

  // tree n carries serial bit 4j + n of a word on d[8n + j]
  function automatic logic [31:0] serial_order(logic [31:0] tree_word);
    logic [31:0] bits;
    for (int j = 0; j < 8; j++) begin
      for (int n = 0; n < 4; n++) begin
        bits[4*j + n] = tree_word[8*n + j];
      end
    end
    return bits;
  endfunction

  logic        phase_q;
  logic [31:0] first_q;
  logic [63:0] pair_q;
  logic [63:0] word_q;
  logic        word_valid_q;

  // divider
  always_ff @(posedge clk312_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q <= 1'b0;
    end else begin
      phase_q <= !phase_q;
    end
  end

  // clk156 leaves the divider through a cell of its own, where the flow defines the generated clock. The
  // clock tree builder stops on a generated clock at the flop's own output.
`ifdef SYNTHESIS
  sg13g2_buf_4 u_clk156_buf (
    .A (phase_q),
    .X (clk156_o)
  );
`else
  assign clk156_o = phase_q;
`endif

  // the first word is taken on the edge where clk156 rises and the pair on the edge where it falls.
  // pair_q therefore never changes on a clk156 rising edge, so the word register has half a clk156
  // period of setup and of hold, and the simulators see no race on the divided clock.
  always_ff @(posedge clk312_i or negedge rst_ni) begin
    if (!rst_ni) begin
      first_q <= '0;
      pair_q  <= '0;
    end else if (!phase_q) begin
      first_q <= serial_order(d_i);
    end else begin
      pair_q  <= {serial_order(d_i), first_q};
    end
  end

  // output word, zero while squelched
  always_ff @(posedge clk156_o or negedge rst_ni) begin
    if (!rst_ni) begin
      word_q       <= '0;
      word_valid_q <= 1'b0;
    end else begin
      word_q       <= run_i ? pair_q : '0;
      word_valid_q <= run_i;
    end
  end

  assign pair_o       = pair_q;
  assign word_o       = word_q;
  assign word_valid_o = word_valid_q;

endmodule
