`timescale 1ns / 1ps

// Conversion unit against expected results from a vector file (+vectors=PATH)
module convert_tb;

  localparam int TIME_OUT = 100;

  logic clk = 1'b0, rst_n = 1'b0;
  logic start = 1'b0, cancel = 1'b0, curve_write = 1'b0, few_edges = 1'b0;
  logic [12:0] n_count = '0, n30 = '0;
  logic [11:0] d_count = '0, d30 = '0;
  logic [255:0] curve = '0;
  logic [7:0] code;
  logic valid, error;

  convert dut (.*);

  always #50 clk = ~clk;

  int passed = 0, failed = 0, unknown = 0;
  bit watch = 1'b0;

  always @(posedge clk)
    if (watch && ^{code, valid, error} === 1'bx) unknown++;

  // One vector a line, hexadecimal: n d n30 d30 few_edges L[0] .. L[15]
  // restart_lead write_at cancel_at valid error code latency
  int file, line_number, fields;
  logic [15:0] value;
  logic [15:0] vector [0:27];
  logic [7:0] held_code;

  task automatic drive(input int first);
    n_count   = vector[first][12:0];
    d_count   = vector[first + 1][11:0];
    n30       = vector[first + 2][12:0];
    d30       = vector[first + 3][11:0];
    few_edges = vector[first + 4][0];
    for (int k = 0; k < 16; k++) curve[16 * k +: 16] = vector[first + 5 + k];
  endtask

  task automatic run_vector(input int index);
    int restart_lead, write_at, cancel_at, latency, cycles, pulses, ends;
    bit ok;
    string reason;
    restart_lead = vector[21];
    write_at     = vector[22];
    cancel_at    = vector[23];
    latency      = vector[27];
    ok           = 1'b1;
    reason       = "";

    // A different window started earlier, to be cut short by this one
    if (restart_lead > 0) begin
      @(negedge clk);
      drive(0);
      n_count = n_count ^ 13'h155;
      start = 1'b1;
      @(negedge clk) start = 1'b0;
      repeat (restart_lead - 1) begin
        if (valid || error) begin
          ok = 1'b0;
          reason = "output before the restart";
        end
        @(negedge clk);
      end
    end else @(negedge clk);

    // Cycle 1 is the one in which start is sampled
    drive(0);
    start = 1'b1;
    cycles = 1;
    pulses = 0;
    ends = 0;
    while (cycles <= (latency > 0 ? latency + 3 : TIME_OUT)) begin
      if (cycles == write_at) curve_write = 1'b1;
      if (cycles == cancel_at) cancel = 1'b1;
      @(posedge clk);
      #1;
      start = 1'b0;
      curve_write = 1'b0;
      cancel = 1'b0;
      if (valid || error) begin
        pulses++;
        if (ends == 0) ends = cycles;
        if (valid && error) begin
          ok = 1'b0;
          reason = "valid and error together";
        end
        if (valid !== vector[24][0] || error !== vector[25][0]) begin
          ok = 1'b0;
          reason = $sformatf("valid %0b error %0b", valid, error);
        end
        if (vector[24][0] && code !== vector[26][7:0]) begin
          ok = 1'b0;
          reason = $sformatf("code %0d", code);
        end
        if (!vector[24][0] && code !== held_code) begin
          ok = 1'b0;
          reason = $sformatf("code %0d not held at %0d", code, held_code);
        end
      end
      @(negedge clk);
      cycles++;
    end
    if (pulses != (latency > 0 ? 1 : 0)) begin
      ok = 1'b0;
      reason = $sformatf("%0d result pulses", pulses);
    end
    if (ends != latency) begin
      ok = 1'b0;
      reason = $sformatf("latency %0d", ends);
    end
    if (vector[24][0]) held_code = vector[26][7:0];

    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL vector %0d (line %0d): %s; expected valid %0d error %0d code %0d latency %0d",
               index, line_number, reason, vector[24], vector[25], vector[26], latency);
    end
  endtask

  string path;
  int index = 0;

  initial begin
    if (!$value$plusargs("vectors=%s", path)) begin
      $display("FAIL no +vectors given");
      $display("0 passed, 1 failed");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("FAIL cannot open %s", path);
      $display("0 passed, 1 failed");
      $finish;
    end

    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    watch = 1'b1;
    held_code = 8'd0;
    line_number = 0;

    while (!$feof(file)) begin
      fields = 0;
      for (int i = 0; i < 28; i++) begin
        if ($fscanf(file, "%h", value) == 1) begin
          vector[i] = value;
          fields++;
        end
      end
      line_number++;
      if (fields == 0) continue;
      if (fields != 28) begin
        failed++;
        $display("FAIL line %0d: %0d fields", line_number, fields);
        break;
      end
      run_vector(index);
      index++;
    end
    $fclose(file);

    if (unknown > 0) begin
      failed++;
      $display("FAIL %0d unknown output samples", unknown);
    end
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
