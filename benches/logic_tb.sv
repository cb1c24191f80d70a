`timescale 1ns / 1ps

// Logic bench around the probe model; cacrel/logic.py parses every line and judges it.
module logic_tb;

  localparam real REF_PERIOD_NS = 100.0;
  localparam int TRIM_SETTINGS = 128;
  localparam int ENTRIES = 16;
  localparam int CALIBRATION_WINDOWS = 8;
  localparam int N30_ADDRESS = 16;
  localparam int D30_ADDRESS = 17;
  // cycles watched after a window's end for its valid or error pulse
  localparam int TAIL_CYCLES = 128;
  localparam int RESET_CYCLES = 5;
  // the counter's reset synchronizer takes two cycles before a start pulse counts
  localparam int RELEASE_CYCLES = 4;
  // sweep: -20 to 85 C in steps of 5 C at each supply; linearity: the same in steps of 0.5 C
  localparam int SWEEP_STEPS = 22;
  localparam int LINEARITY_STEPS = 211;

  logic        rst_n = 1'b0, ref_clk = 1'b0, start = 1'b0, calibrate = 1'b0;
  logic [11:0] dmax = 12'd256;
  logic        reg_we = 1'b0;
  logic [4:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [12:0] n_count;
  logic [11:0] d_count;
  logic [7:0]  code;
  logic        valid, error;

  // Probe enabled once the trim is chosen
  logic        enable = 1'b0;
  real         temperature_c = 30.0, vdda_v = 1.2;
  logic [1:0]  range_sel = '0;
  logic [4:0]  trim = '0;
  logic        probe_clk;
  real         vprobe_v, frequency_hz;

  probe_model probe (
      .enable, .temperature_c, .vdda_v, .range_sel, .trim, .probe_clk, .vprobe_v, .frequency_hz);

  cacrel_logic dut (
      .rst_n, .ref_clk, .probe_clk, .start, .calibrate, .dmax, .reg_we, .reg_addr, .reg_wdata,
      .reg_rdata, .n_count, .d_count, .code, .valid, .error);

  always #(REF_PERIOD_NS / 2) ref_clk = ~ref_clk;

  // Reset test samples, every ref_clk edge
  string phase = "";
  bit sampling = 1'b0;

  always @(ref_clk)
    if (sampling) $display("sample phase=%s bits=%b", phase, {reg_rdata, n_count, d_count, code, valid, error});

  // Steps
  task automatic begin_case(input string name);
    $display("case name=%s", name);
  endtask

  task automatic write_register(input int address, input int data);
    @(negedge ref_clk);
    reg_addr  = address[4:0];
    reg_wdata = data[15:0];
    reg_we    = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
    $display("write addr=%0d data=%0d", address, data);
  endtask

  task automatic read_register(input int address, output logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = address[4:0];
    #1 data = reg_rdata;
    $display("read addr=%0d data=%0d", address, data);
  endtask

  task automatic read_range(input int first, input int last);
    logic [15:0] data;
    for (int address = first; address <= last; address++) read_register(address, data);
  endtask

  // Waits out the half period in progress, which was timed at the old frequency
  task automatic settle_probe(input real old_hz);
    #1;
    if (old_hz > 0.0) #(1.0e9 / old_hz);
    #(2.0e9 / frequency_hz);
    @(negedge ref_clk);
  endtask

  task automatic set_condition(input real temp, input real vdda);
    real old_hz;
    old_hz        = frequency_hz;
    temperature_c = temp;
    vdda_v        = vdda;
    settle_probe(old_hz);
  endtask

  task automatic set_probe(input logic on);
    real old_hz;
    old_hz = enable ? frequency_hz : 0.0;
    enable = on;
    settle_probe(old_hz);
  endtask

  task automatic set_calibrate(input logic level);
    @(negedge ref_clk);
    calibrate = level;
    $display("calibrate level=%0d", level);
    repeat (4) @(negedge ref_clk);
  endtask

  task automatic report_window(input int valid_cycles, error_cycles, unknown_cycles, latency);
    string mode;
    mode = calibrate ? "calibrate" : "normal";
    $display({"window mode=%s probe=%0d temp_c=%.3f vdda_v=%.3f frequency_hz=%.9e dmax=%0d n=%0d d=%0d",
              " code=%0d valid_cycles=%0d error_cycles=%0d unknown_cycles=%0d latency=%0d"},
             mode, enable, temperature_c, vdda_v, frequency_hz, dmax, n_count,
             d_count, code, valid_cycles, error_cycles, unknown_cycles, latency);
  endtask

  // Pulses and unknown cycles of valid and error over count cycles, from the next negedge on
  task automatic watch(input int count, input bit sweep_addresses, output int valid_cycles, error_cycles,
                       unknown_cycles, latency);
    valid_cycles = 0;
    error_cycles = 0;
    unknown_cycles = 0;
    latency = -1;
    for (int cycle = 0; cycle < count; cycle++) begin
      if (sweep_addresses) reg_addr = cycle[4:0];
      // Icarus 13 finds a concatenation of known bits unknown, so each output is tested alone
      if ($isunknown(valid) || $isunknown(error)) unknown_cycles++;
      if (valid === 1'b1) valid_cycles++;
      if (error === 1'b1) error_cycles++;
      if (latency < 0 && (valid === 1'b1 || error === 1'b1)) latency = cycle;
      @(negedge ref_clk);
    end
  endtask

  // One window: a start pulse, then dmax cycles and the tail. latency counts cycles from the
  // edge that takes the start pulse to the first pulse of valid or error.
  task automatic run_window(input bit sweep_addresses = 1'b0);
    int valid_cycles, error_cycles, unknown_cycles, latency;
    @(negedge ref_clk);
    start = 1'b1;
    @(negedge ref_clk);
    start = 1'b0;
    watch((dmax == 0 ? 1 : int'(dmax)) + TAIL_CYCLES, sweep_addresses, valid_cycles, error_cycles, unknown_cycles,
          latency);
    report_window(valid_cycles, error_cycles, unknown_cycles, latency);
  endtask

  task automatic pulse_reset();
    @(negedge ref_clk);
    rst_n = 1'b0;
    $display("reset");
    repeat (3) @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (RELEASE_CYCLES) @(negedge ref_clk);
  endtask

  // Trim at 30 C: the setting nearest the target in ln f
  task automatic trim_probe(input real f_target_hz);
    int best;
    real distance, best_distance;
    best = 0;
    best_distance = 1.0e9;
    for (int setting = 0; setting < TRIM_SETTINGS; setting++) begin
      {range_sel, trim} = setting[6:0];
      #1;
      $display("trim setting=%0d frequency_hz=%.9e", setting, frequency_hz);
      distance = $ln(frequency_hz / f_target_hz);
      if (distance < 0.0) distance = -distance;
      if (distance < best_distance) begin
        best = setting;
        best_distance = distance;
      end
    end
    {range_sel, trim} = best[6:0];
    #1;
    $display("trim_chosen setting=%0d frequency_hz=%.9e", best, frequency_hz);
  endtask

  // First window after rst_n, with every output sampled until its conversion has ended
  task automatic reset_test(input string name);
    phase = name;
    repeat (RESET_CYCLES) @(negedge ref_clk);
    rst_n = 1'b1;
    sampling = 1'b1;
    repeat (RELEASE_CYCLES) @(negedge ref_clk);
    run_window(1'b1);
    sampling = 1'b0;
  endtask

  task automatic calibrate_windows(input int count);
    repeat (count) run_window();
  endtask

  // Icarus takes no array parameter
  real supplies[3] = '{1.08, 1.20, 1.32};
  int equal_upper[3] = '{1, 5, 15};

  // Calibration state kept by the testbench, to put back after cases that change it
  logic [15:0] curve_saved[ENTRIES];
  logic [15:0] n30_saved, d30_saved;

  task automatic restore_calibration();
    write_register(N30_ADDRESS, n30_saved);
    write_register(D30_ADDRESS, d30_saved);
  endtask

  task automatic calibrate_at_trim();
    set_condition(30.0, 1.2);
    set_calibrate(1'b1);
    calibrate_windows(CALIBRATION_WINDOWS);
    set_calibrate(1'b0);
    read_register(N30_ADDRESS, n30_saved);
    read_register(D30_ADDRESS, d30_saved);
  endtask

  // One window at each temperature from -20 C, every supply in turn
  task automatic sweep_grid(input int steps, input real step_c);
    foreach (supplies[supply])
      for (int step = 0; step < steps; step++) begin
        set_condition(-20.0 + step_c * step, supplies[supply]);
        run_window();
      end
    set_condition(30.0, 1.2);
  endtask

  task automatic main_run(input real f_target_hz);
    logic [15:0] data;
    int valid_cycles, error_cycles, unknown_cycles, latency;

    begin_case("trim");
    trim_probe(f_target_hz);
    enable = 1'b1;

    begin_case("conversion_after_reset");
    reset_test("running");

    begin_case("reset_values");
    for (int address = 0; address < 32; address++) begin
      read_register(address, data);
      if (address < ENTRIES) curve_saved[address] = data;
    end

    begin_case("empty_window");
    set_probe(1'b0);
    run_window();
    set_probe(1'b1);

    begin_case("calibration");
    calibrate_at_trim();

    begin_case("sweep");
    sweep_grid(SWEEP_STEPS, 5.0);

    begin_case("dmax_smallest");
    dmax = 12'd0;
    run_window();
    dmax = 12'd1;
    run_window();

    begin_case("dmax_largest");
    dmax = 12'd4095;
    run_window();
    set_condition(85.0, 1.32);
    run_window();
    set_condition(30.0, 1.2);
    dmax = 12'd256;

    // L[1] = L[0], L[5] = L[4] and L[15] = L[14], each put back after its window
    begin_case("equal_entries");
    foreach (equal_upper[pair]) begin
      write_register(equal_upper[pair], curve_saved[equal_upper[pair]-1]);
      run_window();
      write_register(equal_upper[pair], curve_saved[equal_upper[pair]]);
    end

    // At 30 C the window's N/D is near N30/D30, so a large N30 puts r under L[0] and a small one
    // past L[15]: r of about 3.2 lies on the extended last segment, 4.5 saturates the code and
    // N30 = 1 with D30 = 4095 saturates the ratio.
    begin_case("ratio_below_table");
    write_register(N30_ADDRESS, 4000);
    run_window();
    restore_calibration();

    begin_case("ratio_above_table");
    write_register(N30_ADDRESS, 70);
    run_window();
    write_register(N30_ADDRESS, 50);
    run_window();
    write_register(N30_ADDRESS, 1);
    write_register(D30_ADDRESS, 4095);
    run_window();
    restore_calibration();

    begin_case("curve_write_read");
    for (int k = 0; k < ENTRIES; k++) write_register(k, curve_saved[k] + 256 * k);
    read_range(0, ENTRIES - 1);
    run_window();
    for (int k = 0; k < ENTRIES; k++) write_register(k, curve_saved[k]);
    read_range(0, ENTRIES - 1);

    // Upper bits beyond the 13-bit N30 and 12-bit D30 are ignored
    begin_case("calibration_write_read");
    write_register(N30_ADDRESS, 16'hE0E1);
    write_register(D30_ADDRESS, 16'hF7F8);
    read_range(N30_ADDRESS, D30_ADDRESS);
    run_window();
    restore_calibration();

    begin_case("unused_addresses");
    write_register(18, 16'hFFFF);
    write_register(24, 16'hA5A5);
    write_register(31, 16'h5A5A);
    read_range(0, 31);

    begin_case("calibration_after_reset");
    read_range(N30_ADDRESS, D30_ADDRESS);
    pulse_reset();
    read_range(N30_ADDRESS, D30_ADDRESS);
    restore_calibration();
    read_range(N30_ADDRESS, D30_ADDRESS);
    run_window();

    // rst_n falls off the clock edges, 100 cycles into a window
    begin_case("reset_in_window");
    @(negedge ref_clk);
    start = 1'b1;
    @(negedge ref_clk);
    start = 1'b0;
    repeat (100) @(negedge ref_clk);
    #17 rst_n = 1'b0;
    $display("reset");
    repeat (3) @(negedge ref_clk);
    rst_n = 1'b1;
    watch(int'(dmax) + TAIL_CYCLES, 1'b0, valid_cycles, error_cycles, unknown_cycles, latency);
    $display("quiet n=%0d d=%0d code=%0d valid_cycles=%0d error_cycles=%0d unknown_cycles=%0d", n_count, d_count,
             code, valid_cycles, error_cycles, unknown_cycles);
    read_range(N30_ADDRESS, D30_ADDRESS);
    run_window();
    restore_calibration();

    begin_case("calibration_skips_empty");
    set_probe(1'b0);
    set_calibrate(1'b1);
    calibrate_windows(2);
    set_probe(1'b1);
    calibrate_windows(CALIBRATION_WINDOWS);
    set_calibrate(1'b0);
    read_range(N30_ADDRESS, D30_ADDRESS);

    // Two windows at 85 C after the eighth must not count; a second rise at 40 C calibrates anew
    begin_case("calibration_extra_windows");
    set_calibrate(1'b1);
    calibrate_windows(CALIBRATION_WINDOWS);
    set_condition(85.0, 1.2);
    calibrate_windows(2);
    set_calibrate(1'b0);
    read_range(N30_ADDRESS, D30_ADDRESS);
    set_condition(40.0, 1.2);
    set_calibrate(1'b1);
    calibrate_windows(CALIBRATION_WINDOWS);
    set_calibrate(1'b0);
    read_range(N30_ADDRESS, D30_ADDRESS);
    set_condition(30.0, 1.2);
    restore_calibration();

    // D is a probe period short of dmax, so eight windows of about 590 cycles overflow the 12-bit D30
    begin_case("calibration_overflow");
    dmax = 12'd600;
    set_calibrate(1'b1);
    calibrate_windows(CALIBRATION_WINDOWS);
    set_calibrate(1'b0);
    read_range(N30_ADDRESS, D30_ADDRESS);
    dmax = 12'd256;
  endtask

  // Trim and calibration as a system would do them, then the fine grid
  task automatic linearity_run(input real f_target_hz);
    begin_case("trim");
    trim_probe(f_target_hz);
    enable = 1'b1;
    repeat (RESET_CYCLES) @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (RELEASE_CYCLES) @(negedge ref_clk);

    begin_case("calibration");
    calibrate_at_trim();

    begin_case("linearity");
    sweep_grid(LINEARITY_STEPS, 0.5);
  endtask

  // A bound on simulated time, far past the longest run
  initial begin
    #100ms;
    $display("timeout");
    $finish(0);
  end

  initial begin
    real f_target_hz;
    string run;
    if (!$value$plusargs("run=%s", run)) run = "";
    if (!$value$plusargs("f_target=%f", f_target_hz)) f_target_hz = 0.0;

    if (run == "main" && f_target_hz > 0.0) main_run(f_target_hz);
    else if (run == "linearity" && f_target_hz > 0.0) linearity_run(f_target_hz);
    else if (run == "stopped") begin
      begin_case("empty_window_after_reset");
      reset_test("stopped");
    end else begin
      $display("usage: vvp logic_tb.vvp +run=main|linearity +f_target=HZ | +run=stopped");
      $fatal(1);
    end

    $display("done");
    $finish(0);
  end

endmodule
