`timescale 1ns / 1ps

module control_tb;

  localparam realtime HALF_PERIOD = 1.6ns;

  localparam logic [3:0] CONTROL = 4'h0, STATUS = 4'h1, TRIM = 4'h2, EDGES = 4'h3, ERRORS = 4'h4;
  localparam logic [3:0] SD_ASSERT = 4'h5, SD_RELEASE = 4'h6, SETTLE = 4'h7, SETTLE_LIT = 4'h8;
  localparam logic [3:0] BIAS = 4'h9, TIMEOUT = 4'ha, SIGNAL_TIMEOUT = 4'hb;
  localparam int IDLE = 0, LIT_CHECK = 2, WAIT = 6, RUN = 7, FAIL = 8;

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

  // data source: 0 dark, 1 PRBS7
  logic        lit = 1'b0;
  logic        flip = 1'b0;
  logic [6:0]  prbs = 7'h7f;
  int          checks = 0;
  int          failures = 0;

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

  // serial bit 4j + n of each word on d[8n + j]
  always @(negedge clk312) begin
    logic [31:0] next;
    for (int j = 0; j < 8; j++) begin
      for (int n = 0; n < 4; n++) begin
        prbs = {prbs[5:0], prbs[6] ^ prbs[5]};
        next[8*n + j] = lit ? prbs[0] : 1'b0;
      end
    end
    if (flip) begin
      next[0] = !next[0];
      flip    = 1'b0;
    end
    d <= next;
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

  task automatic expect_register(input logic [3:0] address, input logic [15:0] mask, input logic [15:0] value,
                                 input string what);
    logic [15:0] read;
    read_register(address, read);
    checks++;
    if ((read & mask) !== value) begin
      failures++;
      $display("miss: %s reads %h, expected %h", what, read & mask, value);
    end
  endtask

  task automatic expect_true(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("miss: %s", what);
    end
  endtask

  // wait for a state, at most limit clk156 cycles
  task automatic reach(input int state, input int limit, input string what);
    int cycles;
    cycles = 0;
    while (dut.u_sequencer.state_q != state && cycles < limit) begin
      @(posedge clk156);
      #1ns;
      cycles++;
    end
    expect_true(dut.u_sequencer.state_q == state, what);
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk156);
    #1ns;
  endtask

  initial begin
    #10ns rst_n = 1'b0;
    #20ns rst_n = 1'b1;
    #5ns clock_running = 1'b1;

    // reset values
    expect_register(CONTROL, 16'hffff, 16'h0001, "control");
    expect_register(TRIM, 16'hffff, 16'd32, "trim");
    expect_register(EDGES, 16'hffff, 16'h4040, "edges");
    expect_register(ERRORS, 16'hffff, 16'd0, "errors");
    expect_register(SD_ASSERT, 16'hffff, 16'd512, "sd assert count");
    expect_register(SD_RELEASE, 16'hffff, 16'd32, "sd release count");
    expect_register(SETTLE, 16'hffff, 16'd625, "settle");
    expect_register(SETTLE_LIT, 16'hffff, 16'd1250, "lit settle");
    expect_register(BIAS, 16'hffff, 16'd1563, "bias settle");
    expect_register(TIMEOUT, 16'hffff, 16'd64, "time-out");
    expect_register(SIGNAL_TIMEOUT, 16'hffff, 16'hffff, "signal time-out");
    expect_register(4'hf, 16'hffff, 16'd0, "unused address");
    expect_register(STATUS, 16'h000f, 16'd1, "state after reset");

    // short settings for the stand-in
    write_register(SETTLE, 16'd16);
    write_register(SETTLE_LIT, 16'd20);
    write_register(BIAS, 16'd16);
    write_register(SD_ASSERT, 16'd16);
    expect_register(SETTLE, 16'hffff, 16'd16, "settle written");

    // dark bring-up
    reach(WAIT, 4000, "dark bring-up ends waiting for the signal");
    expect_register(TRIM, 16'hffff, 16'd32, "dark trim");
    expect_register(EDGES, 16'hffff, 16'h231e, "dark edges");
    expect_register(STATUS, 16'h0f00, 16'h0100, "trim done, dark, no signal");
    expect_true(loop_en, "loop closed after the search");

    // a written code applies at once
    write_register(TRIM, 16'd40);
    wait_cycles(3);
    expect_true(trim == 6'd40, "written code on trim");

    // force search
    write_register(CONTROL, 16'h0003);
    wait_cycles(2);
    expect_true(dut.u_sequencer.state_q == LIT_CHECK, "force search starts the lit check");
    reach(WAIT, 4000, "forced search ends waiting");
    expect_register(TRIM, 16'hffff, 16'd32, "forced search code");
    expect_register(CONTROL, 16'h0002, 16'h0000, "force search clears itself");

    // disable and enable
    write_register(CONTROL, 16'h0000);
    wait_cycles(2);
    expect_true(dut.u_sequencer.state_q == IDLE && !loop_en, "disabled: idle, loop held");
    write_register(TRIM, 16'd20);
    write_register(CONTROL, 16'h0005);
    reach(WAIT, 4000, "override ends waiting");
    expect_true(trim == 6'd20, "override keeps the written code");
    expect_register(EDGES, 16'hffff, 16'h231e, "override runs no search, edges of the last one");
    write_register(CONTROL, 16'h0000);
    write_register(CONTROL, 16'h0001);

    // lit bring-up, data, then a dark period that the signal interrupts
    lit = 1'b1;
    reach(WAIT, 8000, "lit bring-up ends waiting");
    expect_register(STATUS, 16'h0a00, 16'h0a00, "lit, search pending");
    sd_raw = 1'b1;
    reach(RUN, 200, "signal starts the data");
    wait_cycles(20);
    expect_true(word_valid && word != '0, "data words out");
    expect_register(STATUS, 16'h1000, 16'h1000, "checker locked");
    sd_raw = 1'b0;
    reach(LIT_CHECK, 200, "dark period starts the search");
    wait_cycles(1);
    expect_true(word == '0 && !word_valid, "word zero while squelched");
    sd_raw = 1'b1;
    reach(RUN, 200, "signal interrupts the dark-period search");
    expect_register(STATUS, 16'h0800, 16'h0800, "search still pending");
    expect_register(TRIM, 16'hffff, 16'd32, "code kept through the interrupted search");

    // error count, then its clear
    wait_cycles(20);
    flip = 1'b1;
    wait_cycles(8);
    expect_register(ERRORS, 16'hffff, 16'd1, "one wrong bit counted");
    write_register(CONTROL, 16'h0009);
    wait_cycles(2);
    expect_register(ERRORS, 16'hffff, 16'd0, "errors cleared");

    // the dark period completes
    lit = 1'b0;
    sd_raw = 1'b0;
    reach(LIT_CHECK, 200, "second dark period starts the search");
    reach(WAIT, 4000, "dark-period search ends waiting");
    expect_register(STATUS, 16'h0b00, 16'h0100, "trim done, nothing pending");

    // signal time-out
    write_register(SIGNAL_TIMEOUT, 16'd1);
    reach(FAIL, 5000, "signal time-out");
    expect_register(STATUS, 16'h00f0, 16'h0060, "signal time-out cause");
    write_register(SIGNAL_TIMEOUT, 16'hffff);
    write_register(CONTROL, 16'h0003);
    reach(WAIT, 4000, "force search leaves the failure");
    expect_register(STATUS, 16'h00f0, 16'h0000, "cause cleared");

    $display("control_checks = %0d", checks);
    $display("control_failures = %0d", failures);
    $finish;
  end

  initial begin
    #5ms;
    $fatal(1, "error: the control bench did not finish");
  end

endmodule
