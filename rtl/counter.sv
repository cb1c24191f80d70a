`timescale 1ns / 1ps

// Probe counter. A 13-bit Gray counter runs on probe_clk and is sampled in
// the ref_clk domain through two flip-flops, so every sample is a valid count
// even when the probe runs faster than the reference. A start pulse opens a
// window of dmax reference cycles, in which we note the cycle number and the
// decoded count of the first and the last change of the sample; N and D are
// their differences.
module counter (
    input  logic        rst_n, ref_clk, probe_clk, start,
    input  logic [11:0] dmax,
    output logic [12:0] n_count,
    output logic [11:0] d_count,
    output logic        done, few_edges
);

  function automatic logic [12:0] gray_to_binary(input logic [12:0] gray);
    logic [12:0] binary;
    binary[12] = gray[12];
    for (int i = 11; i >= 0; i--) binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  // Probe domain
  logic [1:0] probe_reset_sync;
  logic probe_rst_n;
  logic [12:0] probe_binary, probe_gray, probe_next;

  always_ff @(posedge probe_clk or negedge rst_n)
    if (!rst_n) probe_reset_sync <= '0;
    else probe_reset_sync <= {probe_reset_sync[0], 1'b1};

  assign probe_rst_n = probe_reset_sync[1];
  assign probe_next  = probe_binary + 13'd1;

  always_ff @(posedge probe_clk or negedge probe_rst_n)
    if (!probe_rst_n) begin
      probe_binary <= '0;
      probe_gray   <= '0;
    end else begin
      probe_binary <= probe_next;
      probe_gray   <= probe_next ^ (probe_next >> 1);
    end

  // Reference domain reset and synchronizer
  logic [1:0] ref_reset_sync;
  logic ref_rst_n;
  logic [12:0] gray_meta, gray_sync, count_now, count_previous;
  logic changed;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_reset_sync <= '0;
    else ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      gray_meta      <= '0;
      gray_sync      <= '0;
      count_previous <= '0;
    end else begin
      gray_meta      <= probe_gray;
      gray_sync      <= gray_meta;
      count_previous <= count_now;
    end

  assign count_now = gray_to_binary(gray_sync);
  assign changed   = count_now != count_previous;

  // Window state
  logic active, window_end;
  logic [11:0] cycle;
  logic [1:0] changes, changes_next;
  logic [12:0] first_count, last_count, first_count_next, last_count_next;
  logic [11:0] first_cycle, last_cycle, first_cycle_next, last_cycle_next;

  // A dmax of 0 closes the window after one cycle, like a dmax of 1.
  assign window_end = {1'b0, cycle} + 13'd1 >= {1'b0, dmax};

  always_comb begin
    changes_next     = changes;
    first_count_next = first_count;
    first_cycle_next = first_cycle;
    last_count_next  = last_count;
    last_cycle_next  = last_cycle;
    if (changed) begin
      if (changes == 2'd0) begin
        first_count_next = count_now;
        first_cycle_next = cycle;
      end
      last_count_next = count_now;
      last_cycle_next = cycle;
      if (changes != 2'd2) changes_next = changes + 2'd1;
    end
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      active      <= 1'b0;
      cycle       <= '0;
      changes     <= '0;
      first_count <= '0;
      first_cycle <= '0;
      last_count  <= '0;
      last_cycle  <= '0;
      n_count     <= '0;
      d_count     <= '0;
      done        <= 1'b0;
      few_edges   <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        active  <= 1'b1;
        cycle   <= '0;
        changes <= '0;
      end else if (active) begin
        changes     <= changes_next;
        first_count <= first_count_next;
        first_cycle <= first_cycle_next;
        last_count  <= last_count_next;
        last_cycle  <= last_cycle_next;
        cycle       <= cycle + 12'd1;
        if (window_end) begin
          active    <= 1'b0;
          done      <= 1'b1;
          few_edges <= changes_next != 2'd2;
          n_count   <= changes_next == 2'd2 ? last_count_next - first_count_next : '0;
          d_count   <= changes_next == 2'd2 ? last_cycle_next - first_cycle_next : '0;
        end
      end
    end

endmodule
