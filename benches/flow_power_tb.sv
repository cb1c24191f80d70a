`timescale 1ns / 1ps

// One conversion of the routed logic with the probe at its trimmed frequency; the switching
// activity of the conversion goes to a VCD for the power report (cacrel/flow.py).
module flow_power_tb;

  localparam real REF_PERIOD_NS = 100.0;
  // over one probe period at 1.1 MHz
  localparam int RESET_CYCLES = 12;
  // the counter's reset synchronizer takes two cycles before a start pulse counts
  localparam int RELEASE_CYCLES = 4;
  // a conversion takes 41 cycles after the window; stop well after that
  localparam int TAIL_CYCLES = 128;

  logic        rst_n = 1'b1, ref_clk = 1'b0, probe_clk = 1'b0, start = 1'b0, calibrate = 1'b0;
  logic [11:0] dmax = 12'd256;
  logic        reg_we = 1'b0;
  logic [4:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  wire  [15:0] reg_rdata;
  wire  [12:0] n_count;
  wire  [11:0] d_count;
  wire  [7:0]  code;
  wire         valid, error;

  cacrel_logic dut (
      .rst_n, .ref_clk, .probe_clk, .start, .calibrate, .dmax, .reg_we, .reg_addr, .reg_wdata,
      .reg_rdata, .n_count, .d_count, .code, .valid, .error);

  real probe_hz = 1.1e6, probe_half_ns;
  string vcd = "flow_power.vcd";

  always #(REF_PERIOD_NS / 2) ref_clk = ~ref_clk;

  // The probe's first edge comes a third of a period in, off the reference's edges
  initial begin
    void'($value$plusargs("probe_hz=%f", probe_hz));
    void'($value$plusargs("vcd=%s", vcd));
    probe_half_ns = 0.5e9 / probe_hz;
    #(probe_half_ns / 1.5);
    forever begin
      probe_clk = ~probe_clk;
      #(probe_half_ns);
    end
  end

  realtime opened, closed;
  int cycles;
  logic seen_valid, seen_error;
  logic [7:0] seen_code;

  // The RTL's reset acts on the falling edge of rst_n, so it starts high. It is held over
  // more than one probe period so that the probe domain sees it as the netlist does.
  initial begin
    @(negedge ref_clk);
    rst_n = 1'b0;
    repeat (RESET_CYCLES) @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (RELEASE_CYCLES) @(negedge ref_clk);

    // Conversion, from the start pulse to the cycle after valid or error
    $dumpfile(vcd);
    $dumpvars(0, dut);
    opened = $realtime;
    start = 1'b1;
    @(negedge ref_clk);
    start = 1'b0;
    cycles = 0;
    while (!(valid || error) && cycles < dmax + TAIL_CYCLES) begin
      @(negedge ref_clk);
      cycles++;
    end
    {seen_valid, seen_error, seen_code} = {valid, error, code};
    @(negedge ref_clk);
    closed = $realtime;
    $dumpflush;

    $display("conversion valid=%0d error=%0d code=%0d n=%0d d=%0d cycles=%0d start_ns=%.1f end_ns=%.1f",
             seen_valid, seen_error, seen_code, n_count, d_count, cycles, opened, closed);
    $finish;
  end

endmodule
