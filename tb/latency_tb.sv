`timescale 1ns / 1ps

module latency_tb;

  localparam realtime HALF_PERIOD = 1.6ns;
  localparam int PAIRS = 64;
  localparam logic [3:0] STATE_RUN = 4'd7;

  logic        clk312 = 1'b0;
  logic        clock_running = 1'b0;
  logic        rst_n = 1'b1;
  logic [31:0] d = '0;
  logic        ofs_hi = 1'b0;
  logic        ofs_lo = 1'b0;
  logic        sd_raw = 1'b1;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;

  logic [5:0]  trim;
  logic        loop_en, clk156, word_valid;
  logic [63:0] word;
  logic [15:0] reg_rdata;

  realtime     capture_time [256];
  logic [31:0] capture_tag [256];
  realtime worst [2];
  int      pairs_seen = 0;

  rx_ctrl dut (.*);

  always begin
    #HALF_PERIOD;
    if (clock_running) begin
      clk312 = !clk312;
    end
  end

  // a new tag on every falling edge, as the trees load their words
  always @(negedge clk312) begin
    d <= d + 32'd1;
  end

  always @(posedge clk312) begin
    capture_time[d[7:0]] = $realtime;
    capture_tag[d[7:0]]  = d;
  end

  function automatic logic [31:0] tree_order(logic [31:0] serial);
    logic [31:0] bits;
    for (int j = 0; j < 8; j++) begin
      for (int n = 0; n < 4; n++) begin
        bits[8*n + j] = serial[4*j + n];
      end
    end
    return bits;
  endfunction

  // the clk156 edge that registers each half of the word
  always @(posedge clk156) begin
    realtime edge_time;
    logic [63:0] previous;
    logic [31:0] tag;
    edge_time = $realtime;
    previous  = word;
    #0.1ns;
    if (word_valid && word != previous) begin
      for (int half = 0; half < 2; half++) begin
        tag = tree_order(word[32*half +: 32]);
        if (capture_tag[tag[7:0]] !== tag) begin
          $fatal(1, "error: word half %0d holds %h, which was never captured", half, tag);
        end
        if (edge_time - capture_time[tag[7:0]] > worst[half]) begin
          worst[half] = edge_time - capture_time[tag[7:0]];
        end
      end
      if (tree_order(word[63:32]) != tree_order(word[31:0]) + 32'd1) begin
        $fatal(1, "error: the word pairs %h with %h", tree_order(word[31:0]), tree_order(word[63:32]));
      end
      pairs_seen++;
    end
  end

  task automatic write_register(input logic [3:0] address, input logic [15:0] value);
    @(negedge clk156);
    reg_addr  = address;
    reg_wdata = value;
    reg_we    = 1'b1;
    @(negedge clk156);
    reg_we    = 1'b0;
  endtask

  initial begin
    worst[0] = 0.0;
    worst[1] = 0.0;

    #10ns rst_n = 1'b0;
    #20ns rst_n = 1'b1;
    #5ns clock_running = 1'b1;

    // trim override, so the sequencer goes straight to the data
    write_register(4'h0, 16'h0005);
    write_register(4'h7, 16'd16);
    write_register(4'h9, 16'd16);
    write_register(4'h5, 16'd16);

    wait (word_valid);
    wait (pairs_seen == PAIRS);
    $display("rtl_latency_first_ns = %.3f", worst[0] / 1ns);
    $display("rtl_latency_second_ns = %.3f", worst[1] / 1ns);
    $display("rtl_latency_ns = %.3f", (worst[0] > worst[1] ? worst[0] : worst[1]) / 1ns);
    $display("rtl_latency_pairs = %0d", pairs_seen);
    $finish;
  end

  initial begin
    #200us;
    $fatal(1, "error: no data words within 200 us");
  end

endmodule
