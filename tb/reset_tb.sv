`timescale 1ns / 1ps

module reset_tb;

  localparam int OUTPUT_BITS = 6 + 1 + 1 + 64 + 1 + 16;
  localparam realtime HALF_PERIOD = 1.6ns;

  logic        clk312 = 1'b0;
  logic        clock_running = 1'b0;
  logic        rst_n = 1'b1;
  logic [31:0] d = 32'h0f0f_3c3c;
  logic        ofs_hi = 1'b0;
  logic        ofs_lo = 1'b1;
  logic        sd_raw = 1'b0;
  logic [3:0]  reg_addr = 4'h1;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;

  logic [5:0]  trim;
  logic        loop_en, clk156, word_valid;
  logic [63:0] word;
  logic [15:0] reg_rdata;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown;
  int clock_edges = 0;

  rx_ctrl dut (.*);

  assign outputs = {trim, loop_en, clk156, word, word_valid, reg_rdata};

  // the trees hold clk312 while rst_n is low
  always begin
    #HALF_PERIOD;
    if (clock_running) begin
      clk312 = !clk312;
    end
  end

  always @(posedge clk312) begin
    clock_edges++;
  end

  function automatic void mark_unknown();
    for (int k = 0; k < OUTPUT_BITS; k++) begin
      if ($isunknown(outputs[k])) begin
        unknown[k] = 1'b1;
      end
    end
  endfunction

  initial begin
    unknown = '0;

    // power-up, then reset with the clock stopped
    #10ns rst_n = 1'b0;
    #20ns;
    if (clock_edges != 0) begin
      $fatal(1, "error: clk312 ran during reset");
    end
    mark_unknown();
    $display("reset_unknown_bits_asserted = %0d", $countones(unknown));

    // release, then the clock starts as the tree dividers do
    #20ns rst_n = 1'b1;
    #5ns clock_running = 1'b1;

    // sample between edges over 64 cycles of clk312
    repeat (64) begin
      @(negedge clk312);
      mark_unknown();
    end

    $display("reset_unknown_bits = %0d", $countones(unknown));
    $display("reset_bits_checked = %0d", OUTPUT_BITS);
    for (int k = 0; k < OUTPUT_BITS; k++) begin
      if (unknown[k]) begin
        $display("unknown output bit %0d", k);
      end
    end
    $finish;
  end

endmodule
