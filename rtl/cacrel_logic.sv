`timescale 1ns / 1ps

// Logic top of the sensor. The counter measures each window, and the registers hold
// the master curve and the 30 C calibration (N30, D30). With calibrate low every
// window that ends is converted, and valid or error follows the counter's done by
// 41 ref_clk cycles (1 cycle for few edges or a zero N30). With calibrate high the
// first eight good windows after its rising edge are summed and stored as N30, D30.
module cacrel_logic (
    input  logic        rst_n,
    input  logic        ref_clk,
    input  logic        probe_clk,
    input  logic        start,
    input  logic        calibrate,
    input  logic [11:0] dmax,
    input  logic        reg_we,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic [12:0] n_count,
    output logic [11:0] d_count,
    output logic [7:0]  code,
    output logic        valid,
    output logic        error
);

`include "master_curve.svh"

  localparam logic [4:0] N30_ADDRESS = 5'd16;
  localparam logic [4:0] D30_ADDRESS = 5'd17;
  localparam int CALIBRATION_WINDOWS = 8;

  // Reset, asserted at once and released on ref_clk
  logic [1:0] reset_sync;
  logic logic_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign logic_rst_n = reset_sync[1];

  // Counter
  logic done, few_edges;

  counter window_counter (
      .rst_n, .ref_clk, .probe_clk, .start, .dmax,
      .n_count, .d_count, .done, .few_edges
  );

  // Registers
  logic [255:0] curve;
  logic [12:0] n30;
  logic [11:0] d30;
  logic store;
  logic [15:0] n_sum;
  logic [14:0] d_sum;

  always_ff @(posedge ref_clk or negedge logic_rst_n)
    if (!logic_rst_n) begin
      curve <= MASTER_CURVE;
      n30   <= N30_RESET;
      d30   <= D30_RESET;
    end else begin
      if (store) begin
        n30 <= n_sum[12:0];
        d30 <= d_sum[11:0];
      end
      // A port write in the same cycle as a stored calibration wins
      if (reg_we) begin
        for (int k = 0; k < 16; k++)
          if (reg_addr == 5'(k)) curve[16 * k +: 16] <= reg_wdata;
        if (reg_addr == N30_ADDRESS) n30 <= reg_wdata[12:0];
        if (reg_addr == D30_ADDRESS) d30 <= reg_wdata[11:0];
      end
    end

  always_comb begin
    reg_rdata = '0;
    for (int k = 0; k < 16; k++)
      if (reg_addr == 5'(k)) reg_rdata = curve[16 * k +: 16];
    if (reg_addr == N30_ADDRESS) reg_rdata = {3'd0, n30};
    if (reg_addr == D30_ADDRESS) reg_rdata = {4'd0, d30};
  end

  // Calibration
  logic calibrate_previous, calibration_start;
  logic [3:0] taken, taken_base;
  logic [15:0] n_sum_next, n_sum_base;
  logic [14:0] d_sum_next, d_sum_base;
  logic good_window, take, calibration_error;

  // A window that ends in the cycle calibrate rises is the first of the new calibration
  assign calibration_start = calibrate && !calibrate_previous;
  assign taken_base        = calibration_start ? 4'd0 : taken;
  assign n_sum_base        = calibration_start ? 16'd0 : n_sum;
  assign d_sum_base        = calibration_start ? 15'd0 : d_sum;

  assign good_window = !few_edges && d_count != 12'd0;
  assign take        = done && calibrate && good_window && taken_base < 4'(CALIBRATION_WINDOWS);
  assign n_sum_next  = n_sum_base + 16'(n_count);
  assign d_sum_next  = d_sum_base + 15'(d_count);

  logic last_window, fits;

  assign last_window = take && taken_base == 4'(CALIBRATION_WINDOWS - 1);
  assign fits        = n_sum_next < 16'd8192 && d_sum_next < 15'd4096;

  always_ff @(posedge ref_clk or negedge logic_rst_n)
    if (!logic_rst_n) begin
      calibrate_previous <= 1'b0;
      taken              <= '0;
      n_sum              <= '0;
      d_sum              <= '0;
      store              <= 1'b0;
      calibration_error  <= 1'b0;
    end else begin
      calibrate_previous <= calibrate;
      store              <= last_window && fits;
      calibration_error  <= done && calibrate && (!good_window || (last_window && !fits));
      if (take) begin
        taken <= taken_base + 4'd1;
        n_sum <= n_sum_next;
        d_sum <= d_sum_next;
      end else if (calibration_start) begin
        taken <= '0;
        n_sum <= '0;
        d_sum <= '0;
      end
    end

  // Conversion. A window that ends during a conversion cuts it short, so back-to-back
  // windows must be longer than the 41 cycles of a conversion.
  logic conversion_error;

  convert converter (
      .clk(ref_clk), .rst_n(logic_rst_n),
      .start(done && !calibrate), .cancel(done && calibrate),
      .curve_write(reg_we && reg_addr < N30_ADDRESS),
      .few_edges, .n_count, .d_count, .n30, .d30, .curve,
      .code, .valid, .error(conversion_error)
  );

  assign error = conversion_error || calibration_error;

endmodule
