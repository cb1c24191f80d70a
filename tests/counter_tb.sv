`timescale 1ns / 1ps

// Self-checking testbench of the probe counter
module counter_tb;

  localparam real REF_PERIOD = 100.0;

  logic rst_n, ref_clk = 1'b0, probe_clk = 1'b0, start = 1'b0;
  logic [11:0] dmax = 12'd256;
  logic [12:0] n_count;
  logic [11:0] d_count;
  logic done, few_edges;

  int passed = 0, failed = 0;
  real probe_period = 1000.0;
  bit probe_running = 1'b0;
  bit watch_outputs = 1'b0;

  counter dut (.*);

  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

  always begin
    if (probe_running) #(probe_period / 2) probe_clk = ~probe_clk;
    else @(probe_running);
  end

  // No unknown output once reset has been seen
  always @(negedge ref_clk)
    if (watch_outputs && (^{n_count, d_count, done, few_edges} === 1'bx)) begin
      failed++;
      $display("FAIL unknown output at %0t", $time);
    end

  task automatic check(input bit condition, input string name);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s: n_count %0d d_count %0d few_edges %0b", name, n_count, d_count, few_edges);
    end
  endtask

  task automatic set_probe(input real period);
    probe_period = period;
    probe_running = period > 0.0;
    repeat (20) @(posedge ref_clk);
  endtask

  // Start a window and return the cycles from the start sample to done
  task automatic run_window(input int window, output int cycles);
    dmax = window[11:0];
    @(negedge ref_clk) start = 1'b1;
    @(negedge ref_clk) start = 1'b0;
    cycles = 0;
    while (!done && cycles < window + 20) begin
      @(negedge ref_clk);
      cycles++;
    end
    @(negedge ref_clk);
  endtask

  task automatic check_window(input string name, input int window, input real period);
    int cycles;
    set_probe(period);
    run_window(window, cycles);
    check(cycles == (window == 0 ? 1 : window), {name, " window length"});
    check(!done, {name, " done lasts one cycle"});
  endtask

  // The first and last change each lie within one reference cycle
  function automatic bit within_quantum(real period);
    real span = n_count * period;
    return span > (d_count - 1) * REF_PERIOD && span < (d_count + 1) * REF_PERIOD;
  endfunction

  int cycles;

  initial begin
    rst_n = 1'b0;
    repeat (3) @(negedge ref_clk);
    #13 rst_n = 1'b1;
    watch_outputs = 1'b1;

    check_window("1 MHz", 256, 1000.0);
    check(!few_edges && d_count == 10 * n_count && (n_count == 24 || n_count == 25), "1 MHz counts");

    check_window("1.234 MHz", 256, 1000.0 / 1.234);
    check(!few_edges && within_quantum(1000.0 / 1.234), "1.234 MHz within one cycle");
    check(n_count >= 30, "1.234 MHz edges all counted");

    check_window("5 MHz", 256, 200.0);
    check(!few_edges && n_count == 127 && d_count == 254, "5 MHz counts");

    check_window("15 MHz", 256, 1000.0 / 15.0);
    check(!few_edges && within_quantum(1000.0 / 15.0), "15 MHz within one cycle");
    check(d_count == 255 && n_count >= 381 && n_count <= 383, "15 MHz counts");

    check_window("20 MHz", 256, 50.3);
    check(!few_edges && within_quantum(50.3) && d_count == 255, "20 MHz counts");

    check_window("20 MHz short window", 12, 49.9);
    check(!few_edges && d_count == 11 && n_count == 22, "20 MHz short window counts");

    check_window("100 kHz", 256, 10000.0);
    check(!few_edges && (n_count == 1 || n_count == 2) && d_count == 100 * n_count, "100 kHz counts");

    check_window("one edge", 50, 10000.0);
    check(few_edges && n_count == 0 && d_count == 0, "one edge flagged");

    check_window("stopped probe", 256, 0.0);
    check(few_edges && n_count == 0 && d_count == 0, "stopped probe flagged");

    check_window("zero dmax", 0, 1000.0);
    check(few_edges, "zero dmax flagged");

    // Restart while a window is open
    set_probe(1000.0);
    dmax = 12'd256;
    @(negedge ref_clk) start = 1'b1;
    @(negedge ref_clk) start = 1'b0;
    repeat (100) @(negedge ref_clk);
    run_window(256, cycles);
    check(cycles == 256 && !few_edges && d_count == 10 * n_count, "restart in a window");

    // Reset in a window
    set_probe(1000.0);
    @(negedge ref_clk) start = 1'b1;
    @(negedge ref_clk) start = 1'b0;
    repeat (100) @(negedge ref_clk);
    #7 rst_n = 1'b0;
    #23 check(n_count == 0 && d_count == 0 && !done && !few_edges, "outputs cleared by reset");
    repeat (3) @(negedge ref_clk);
    #31 rst_n = 1'b1;
    cycles = 0;
    repeat (300) begin
      @(negedge ref_clk);
      if (done) cycles++;
    end
    check(cycles == 0 && n_count == 0 && d_count == 0, "no done after reset in a window");
    check_window("after reset", 256, 1000.0);
    check(!few_edges && d_count == 10 * n_count && n_count >= 24, "window after reset");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #5ms;
    $display("FAIL time-out");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
