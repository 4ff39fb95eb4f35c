`timescale 1ns / 1ps

module search_table_tb;

  localparam realtime HALF_PERIOD = 1.6ns;
  localparam int LIMIT_CYCLES = 200000;
  localparam logic [3:0] STATE_WAIT = 4'd6;
  localparam logic [3:0] STATE_FAIL = 4'd8;

  logic        clk312 = 1'b0;
  logic        clock_running = 1'b0;
  logic        rst_n = 1'b1;
  logic [31:0] d = '0;
  logic        ofs_hi, ofs_lo;
  logic        sd_raw = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;

  logic [5:0]  trim;
  logic        loop_en, clk156, word_valid;
  logic [63:0] word;
  logic [15:0] reg_rdata;

  rx_ctrl dut (.*);

  table_line line (
    .trim   (trim),
    .ofs_hi (ofs_hi),
    .ofs_lo (ofs_lo)
  );

  always begin
    #HALF_PERIOD;
    if (clock_running) begin
      clk312 = !clk312;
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

  task automatic read_register(input logic [3:0] address, output logic [15:0] value);
    @(negedge clk156);
    reg_addr = address;
    @(negedge clk156);
    value = reg_rdata;
  endtask

  initial begin
    logic [15:0] status, code, edges;
    int cycles;

    #10ns rst_n = 1'b0;
    #20ns rst_n = 1'b1;
    #5ns clock_running = 1'b1;

    // the stand-in has no loop to settle
    write_register(4'h7, 16'd16);
    write_register(4'h9, 16'd16);

    cycles = 0;
    do begin
      read_register(4'h1, status);
      cycles += 2;
    end while (status[3:0] != STATE_WAIT && status[3:0] != STATE_FAIL && cycles < LIMIT_CYCLES);

    read_register(4'h2, code);
    read_register(4'h3, edges);
    $display("search_state = %0d", status[3:0]);
    $display("search_cause = %0d", status[7:4]);
    $display("search_lit = %0d", status[9]);
    $display("search_code = %0d", code[5:0]);
    $display("search_edge_hi = %0d", edges[6:0]);
    $display("search_edge_lo = %0d", edges[14:8]);
    $display("search_cycles = %0d", cycles);
    if (cycles >= LIMIT_CYCLES) begin
      $fatal(1, "error: the sequencer did not finish within %0d cycles", LIMIT_CYCLES);
    end
    $finish;
  end

endmodule
