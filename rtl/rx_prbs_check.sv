module rx_prbs_check #(
  parameter int LOCK_WORDS = 4,
  parameter int LOSS_BITS  = 8,
  parameter int LOSS_WORDS = 4
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        valid_i,
  input  logic [63:0] word_i,
  input  logic        clear_i,
  output logic        locked_o,
  output logic [15:0] errors_o
);

  // next 64 bits of x^7 + x^6 + 1 after the last seven, word[0] earliest
  function automatic logic [63:0] predict(logic [6:0] tail);
    logic [70:0] bits;
    bits[6:0] = tail;
    for (int k = 0; k < 64; k++) begin
      bits[k + 7] = bits[k + 1] ^ bits[k];
    end
    return bits[70:7];
  endfunction

  function automatic logic [6:0] count_ones(logic [63:0] bits);
    logic [6:0] sum;
    sum = '0;
    for (int k = 0; k < 64; k++) begin
      sum = sum + 7'(bits[k]);
    end
    return sum;
  endfunction

  logic [63:0] expected;
  logic [6:0]  mismatches;
  logic [16:0] errors_sum;

  logic        locked_q, locked_d;
  logic        have_tail_q, have_tail_d;
  logic [6:0]  tail_q, tail_d;
  logic [2:0]  good_q, good_d;
  logic [2:0]  bad_q, bad_d;
  logic [15:0] errors_q, errors_d;
  logic [6:0]  counted_q, counted_d;

  assign expected   = predict(tail_q);
  assign mismatches = count_ones(expected ^ word_i);
  // a locked word's mismatches are added one cycle later, because the count and the sum do not fit one
  // clk156 period at the slow corner
  assign errors_sum = {1'b0, errors_q} + 17'(counted_q);

  always_comb begin
    locked_d    = locked_q;
    have_tail_d = have_tail_q;
    tail_d      = tail_q;
    good_d      = good_q;
    bad_d       = bad_q;
    counted_d   = '0;
    errors_d    = errors_sum[16] ? 16'hffff : errors_sum[15:0];

    if (!valid_i) begin
      locked_d    = 1'b0;
      have_tail_d = 1'b0;
      good_d      = '0;
      bad_d       = '0;
    end else if (!locked_q) begin
      // seed from the received bits until LOCK_WORDS words in a row follow them
      have_tail_d = 1'b1;
      tail_d      = word_i[63:57];
      if (have_tail_q && tail_q != '0 && mismatches == '0) begin
        good_d = good_q + 3'd1;
        if (good_q == 3'(LOCK_WORDS - 1)) begin
          locked_d = 1'b1;
          good_d   = '0;
        end
      end else begin
        good_d = '0;
      end
    end else begin
      // locked: predict from the generated sequence, so that every wrong bit counts once
      tail_d    = expected[63:57];
      counted_d = mismatches;
      if (mismatches > 7'(LOSS_BITS)) begin
        bad_d = bad_q + 3'd1;
        if (bad_q == 3'(LOSS_WORDS - 1)) begin
          locked_d = 1'b0;
          bad_d    = '0;
        end
      end else begin
        bad_d = '0;
      end
    end

    if (clear_i) begin
      counted_d = '0;
      errors_d  = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      locked_q    <= 1'b0;
      have_tail_q <= 1'b0;
      tail_q      <= '0;
      good_q      <= '0;
      bad_q       <= '0;
      errors_q    <= '0;
      counted_q   <= '0;
    end else begin
      locked_q    <= locked_d;
      have_tail_q <= have_tail_d;
      tail_q      <= tail_d;
      good_q      <= good_d;
      bad_q       <= bad_d;
      errors_q    <= errors_d;
      counted_q   <= counted_d;
    end
  end

  assign locked_o = locked_q;
  assign errors_o = errors_q;

endmodule
