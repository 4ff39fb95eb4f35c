`timescale 1ps/1fs

module deserializer_model
  import slice_model_pkg::*;
(
  input  logic        decided,
  input  int          bit_index,
  input  logic        bit_value,
  input  logic        rst_n,
  output logic [31:0] d,
  output logic        clk312
);

  // two synchroniser flops and the release flop on the 2.5 GHz clock
  localparam real RELEASE_PS = 1200.0;
  localparam int BUFFER = 256;

  logic stored_value [0:BUFFER-1];
  int stored_index [0:BUFFER-1];
  int first_index;
  int rotation;
  real word_delay_ps, released_ps;
  logic running;

  initial begin
    for (int i = 0; i < BUFFER; i++)
      stored_index[i] = -2147483647;
    first_index = 2147483647;
    if (!$value$plusargs("rotation=%d", rotation))
      rotation = 0;
    if (rotation < 0 || rotation > 31)
      $fatal(1, "deserializer_model: +rotation=%0d outside 0 to 31", rotation);
    word_delay_ps = lookup("deser_delay_ps");
    if (word_delay_ps < 32 * BIT_PS + WORD_PS / 2)
      $fatal(1, "deserializer_model: delay %f ps leaves the last bit undecided", word_delay_ps);
    word_delay_ps += lookup("channel_peak_ps") + lookup("data_delay_ps");
    released_ps = 0.0;
    running = 1'b0;
    clk312 = 1'b0;
    d = '0;
  end

  always @(posedge decided or negedge decided) begin
    stored_value[((bit_index % BUFFER) + BUFFER) % BUFFER] = bit_value;
    stored_index[((bit_index % BUFFER) + BUFFER) % BUFFER] = bit_index;
    if (bit_index < first_index)
      first_index = bit_index;
  end

  // bit 32m + 4j + n of the rotated stream lands on d[8n + j]
  function automatic logic [31:0] word(input int m);
    logic [31:0] value;
    for (int j = 0; j < 8; j++)
      for (int n = 0; n < 4; n++) begin
        int index, slot;
        index = 32 * m + rotation + 4 * j + n;
        slot = ((index % BUFFER) + BUFFER) % BUFFER;
        if (stored_index[slot] == index) begin
          value[8 * n + j] = stored_value[slot];
        end else begin
          value[8 * n + j] = 1'b0;
          assert (index < first_index)
            else $error("deserializer_model: bit %0d was not decided when its word loaded", index);
        end
      end
    return value;
  endfunction

  always @(posedge rst_n or negedge rst_n) begin
    if (rst_n !== 1'b1) begin
      running = 1'b0;
      clk312 = 1'b0;
      d = '0;
    end else begin
      released_ps = $realtime;
    end
  end

  // word m is registered on the clk312 rising edge at its first bit's start plus word_delay_ps,
  // and the trees load it on the falling edge before
  initial begin
    int m;
    real edge_ps;
    m = $rtoi($ceil((WORD_PS / 2 - LEAD_IN_PS - rotation * BIT_PS - word_delay_ps) / WORD_PS));
    forever begin
      edge_ps = LEAD_IN_PS + (32 * m + rotation) * BIT_PS + word_delay_ps - WORD_PS / 2;
      #(edge_ps - $realtime);
      clk312 = 1'b0;
      if (!running && rst_n === 1'b1 && $realtime - released_ps >= RELEASE_PS)
        running = 1'b1;
      if (running)
        d = word(m);
      #(WORD_PS / 2);
      if (running)
        clk312 = 1'b1;
      m++;
    end
  end

endmodule
