`timescale 1ns / 1ps

// Register port and calibration of the logic top; prints one line a read and a window
module cacrel_logic_tb;

  logic rst_n = 1'b0, ref_clk = 1'b0, probe_clk = 1'b0;
  logic start = 1'b0, calibrate = 1'b0, reg_we = 1'b0;
  logic [11:0] dmax = 12'd256;
  logic [4:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [12:0] n_count;
  logic [11:0] d_count;
  logic [7:0] code;
  logic valid, error;

  cacrel_logic dut (.*);

  always #50 ref_clk = ~ref_clk;

  real probe_period = 0.0;

  always begin
    if (probe_period > 0.0) #(probe_period / 2) probe_clk = ~probe_clk;
    else @(probe_period);
  end

  int unknown = 0;
  bit watch = 1'b0;

  always @(posedge ref_clk)
    if (watch && ^{reg_rdata, n_count, d_count, code, valid, error} === 1'bx) unknown++;

  task automatic read_all(input string label);
    for (int address = 0; address < 32; address++) begin
      @(negedge ref_clk) reg_addr = 5'(address);
      #1 $display("%s %0d %0d", label, address, reg_rdata);
    end
  endtask

  task automatic write(input int address, input int value);
    @(negedge ref_clk);
    reg_addr  = 5'(address);
    reg_wdata = 16'(value);
    reg_we    = 1'b1;
    @(negedge ref_clk) reg_we = 1'b0;
  endtask

  // One window, then a wait long enough for its conversion; valid and error pulses are counted
  task automatic window(input real period, input int length);
    int valid_pulses = 0, error_pulses = 0;
    probe_period = period;
    dmax = 12'(length);
    repeat (20) @(negedge ref_clk);
    start = 1'b1;
    @(negedge ref_clk) start = 1'b0;
    repeat (length + 60) begin
      @(posedge ref_clk);
      #1;
      valid_pulses += valid;
      error_pulses += error;
    end
    $display("window %0d %0d %0d %0d %0d %0d", calibrate, n_count, d_count, valid_pulses, error_pulses, code);
  endtask

  // A window with a register written back to its own value while the window converts
  task automatic window_with_write(input real period, input int address);
    int valid_pulses = 0, error_pulses = 0;
    logic [15:0] value;
    probe_period = period;
    dmax = 12'd256;
    @(negedge ref_clk) reg_addr = 5'(address);
    #1 value = reg_rdata;
    repeat (20) @(negedge ref_clk);
    start = 1'b1;
    @(negedge ref_clk) start = 1'b0;
    for (int cycle = 0; cycle < 256 + 60; cycle++) begin
      @(posedge ref_clk);
      #1;
      valid_pulses += valid;
      error_pulses += error;
      reg_we = cycle == 256 + 15;
      reg_wdata = value;
    end
    $display("rewritten %0d %0d %0d %0d %0d %0d", address, n_count, d_count, valid_pulses, error_pulses, code);
  endtask

  initial begin
    repeat (3) @(negedge ref_clk);
    rst_n = 1'b1;
    watch = 1'b1;
    repeat (3) @(negedge ref_clk);
    read_all("reset");

    // Every address written with a pattern of its own
    for (int address = 0; address < 32; address++) write(address, 16'hA5C3 ^ (address * 16'h1111));
    read_all("written");

    @(negedge ref_clk) rst_n = 1'b0;
    repeat (2) @(negedge ref_clk) rst_n = 1'b1;
    repeat (3) @(negedge ref_clk);
    read_all("again");

    // Calibration: a stopped probe and a slow window among the first eight, faster
    // windows after the eighth
    @(negedge ref_clk) calibrate = 1'b1;
    window(909.0, 256);
    window(0.0, 256);
    window(909.0, 256);
    window(987.0, 256);
    window(909.0, 256);
    window(0.0, 256);
    window(1234.0, 256);
    window(909.0, 256);
    window(909.0, 256);
    window(909.0, 256);
    window(500.0, 256);
    window(0.0, 256);
    window(500.0, 256);
    read_all("calibrated");

    // Conversions against the new calibration, one of them empty
    @(negedge ref_clk) calibrate = 1'b0;
    window(909.0, 256);
    window(600.0, 256);
    window(0.0, 256);
    window(2000.0, 300);
    window_with_write(909.0, 3);
    window_with_write(909.0, 16);

    // Calibration windows that overflow D30: nothing stored, error once
    @(negedge ref_clk) calibrate = 1'b1;
    for (int i = 0; i < 9; i++) window(909.0, 600);
    read_all("overflowed");
    @(negedge ref_clk) calibrate = 1'b0;
    window(909.0, 256);

    $display("unknown %0d", unknown);
    $display("end");
    $finish;
  end

  initial begin
    #50ms;
    $display("time-out");
    $finish;
  end

endmodule
