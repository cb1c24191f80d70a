`timescale 1ps / 1ps

// One counter window with the probe period, phase and dmax from plusargs
module counter_window_tb;

  localparam longint REF_PERIOD = 100_000;

  logic rst_n, ref_clk = 1'b0, probe_clk = 1'b0, start = 1'b0;
  logic [11:0] dmax;
  logic [12:0] n_count;
  logic [11:0] d_count;
  logic done, few_edges;

  longint period, phase, first_edge, sample_zero;
  int window, start_cycle;

  counter dut (.*);

  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

  // The start sampled at reference edge s opens a window whose samples are
  // taken at edges s - 2 to s - 2 + dmax, so sample 0 lies two edges earlier.
  initial begin
    if (!$value$plusargs("period=%d", period)) period = 0;
    if (!$value$plusargs("phase=%d", phase)) phase = 0;
    if (!$value$plusargs("dmax=%d", window)) window = 256;
    dmax = window[11:0];
    start_cycle = 40 + (period > 0 ? int'(4 * period / REF_PERIOD) : 0);
    sample_zero = REF_PERIOD / 2 + (start_cycle - 2) * REF_PERIOD;

    // Earliest probe edge after reset, on the grid sample_zero + phase + j * period
    if (period > 0) begin
      first_edge = sample_zero + phase;
      while (first_edge - period > 1_000_000) first_edge -= period;
    end
  end

  always begin
    if (period > 0) begin
      #(first_edge);
      forever begin
        probe_clk = 1'b1;
        #(period / 2) probe_clk = 1'b0;
        #(period - period / 2);
      end
    end else #1_000_000_000;
  end

  initial begin
    rst_n = 1'b0;
    #310_000 rst_n = 1'b1;
    wait (start_cycle > 0);
    #(start_cycle * REF_PERIOD - $time) start = 1'b1;
    #(REF_PERIOD) start = 1'b0;
    @(posedge done);
    #1;
    $display("n_count = %0d d_count = %0d few_edges = %0d", n_count, d_count, few_edges);
    $finish;
  end

endmodule
