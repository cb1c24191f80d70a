`timescale 1ns / 1ps

// Conversion of one window's N and D to the temperature code. Shift-and-add
// multipliers form N * D30 and D * N30, a restoring divider turns them into the
// rounded Q4.12 ratio r while the master curve is checked, and a four-step search
// on one read port of the curve finds r's segment, whose rounded fraction comes from
// the same divider. A conversion ends exactly 41 ref_clk cycles after start with
// valid, or with error for a curve that does not rise or was written meanwhile. A
// window with few edges or a zero divisor ends with error one cycle after start.
module convert (
    input  logic         clk, rst_n,
    input  logic         start,        // a window ended and is to be converted
    input  logic         cancel,       // a window ended that is not to be converted
    input  logic         curve_write,  // the master curve is being written
    input  logic         few_edges,
    input  logic [12:0]  n_count, n30,
    input  logic [11:0]  d_count, d30,
    input  logic [255:0] curve,        // L[k] in bits [16k +: 16]
    output logic [7:0]   code,
    output logic         valid, error
);

  localparam int MULTIPLY_STEPS = 12;
  localparam int RATIO_STEPS = 16;
  localparam int SEARCH_STEPS = 4;
  localparam int FRACTION_STEPS = 5;

  typedef enum logic [2:0] {IDLE, MULTIPLY, LOAD, DIVIDE, SEARCH, LOWER, UPPER, FRACTION} state_t;

  state_t state;
  logic [3:0] step;

  // Multipliers
  logic [12:0] multiplicand_a, multiplicand_b;
  logic [24:0] product_a, product_b;  // N * D30, D * N30
  logic [13:0] partial_a, partial_b;

  assign partial_a = 14'(product_a[24:12]) + 14'(product_a[0] ? multiplicand_a : 13'd0);
  assign partial_b = 14'(product_b[24:12]) + 14'(product_b[0] ? multiplicand_b : 13'd0);

  // Ratio numerator 2 * N * D30 * 4096 + D * N30 over the divisor 2 * D * N30
  logic [38:0] numerator;
  logic saturate;

  // A quotient of 17 bits (r of 16 or more) saturates
  assign numerator = {product_a, 13'd0} + {14'd0, product_b};
  assign saturate  = {3'd0, numerator[38:16]} >= {product_b, 1'b0};

  // Restoring divider, one quotient bit a step
  logic [25:0] remainder, divisor;
  logic [15:0] quotient;
  logic [26:0] trial, difference;
  logic quotient_bit, saturated;

  assign trial        = {remainder, quotient[15]};
  assign difference   = trial - {1'b0, divisor};
  assign quotient_bit = !difference[26];

  // Master curve read port
  logic [3:0] read_index, segment, size;
  logic [15:0] entry, previous, lower, ratio, span, offset;

  assign ratio = saturated ? 16'hFFFF : quotient;
  assign size  = 4'd8 >> step[1:0];

  always_comb
    case (state)
      DIVIDE:  read_index = step;
      SEARCH:  read_index = segment + size;
      UPPER:   read_index = segment == 4'd15 ? 4'd14 : segment + 4'd1;
      default: read_index = segment;
    endcase

  assign entry = curve[16 * read_index +: 16];

  // The last segment is extended above L[15]
  assign span   = segment == 4'd15 ? lower - entry : entry - lower;
  assign offset = ratio - lower;

  // round(16 * offset / span) is (floor(32 * offset / span) + 1) / 2. An offset of a
  // span or more, far up the extended segment, keeps the remainder above the divisor,
  // so every quotient bit is 1 and the code saturates at 255.
  logic [4:0] fraction_twice;
  logic [5:0] fraction;
  logic [8:0] code_sum;
  logic below, curve_fault;

  assign fraction_twice = {quotient[3:0], quotient_bit};
  assign fraction       = (6'(fraction_twice) + 6'd1) >> 1;
  assign code_sum       = {1'b0, segment, 4'd0} + 9'(fraction);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= IDLE;
      step           <= '0;
      multiplicand_a <= '0;
      multiplicand_b <= '0;
      product_a      <= '0;
      product_b      <= '0;
      remainder      <= '0;
      divisor        <= '0;
      quotient       <= '0;
      saturated      <= 1'b0;
      previous       <= '0;
      lower          <= '0;
      segment        <= '0;
      below          <= 1'b0;
      curve_fault    <= 1'b0;
      code           <= '0;
      valid          <= 1'b0;
      error          <= 1'b0;
    end else begin
      valid <= 1'b0;
      error <= 1'b0;

      if (cancel) state <= IDLE;
      else if (start) begin
        multiplicand_a <= n_count;
        multiplicand_b <= n30;
        product_a      <= {13'd0, d30};
        product_b      <= {13'd0, d_count};
        curve_fault    <= 1'b0;
        step           <= '0;
        // Error precedence: few edges, zero divisor, then the master curve
        if (few_edges || d_count == 12'd0 || n30 == 13'd0) begin
          error <= 1'b1;
          state <= IDLE;
        end else state <= MULTIPLY;
      end else begin
        // A curve written during a conversion may mix old and new entries, so the
        // conversion ends with error
        if (curve_write) curve_fault <= 1'b1;

        case (state)
          MULTIPLY: begin
            product_a <= {partial_a, product_a[11:1]};
            product_b <= {partial_b, product_b[11:1]};
            step      <= step + 4'd1;
            if (step == 4'(MULTIPLY_STEPS - 1)) state <= LOAD;
          end

          LOAD: begin
            remainder <= {3'd0, numerator[38:16]};
            quotient  <= numerator[15:0];
            divisor   <= {product_b, 1'b0};
            saturated <= saturate;
            step      <= '0;
            state     <= DIVIDE;
          end

          DIVIDE: begin
            remainder <= quotient_bit ? difference[25:0] : trial[25:0];
            quotient  <= {quotient[14:0], quotient_bit};
            previous  <= entry;
            if (step != 4'd0 && entry <= previous) curve_fault <= 1'b1;
            step <= step + 4'd1;
            if (step == 4'(RATIO_STEPS - 1)) begin
              segment <= '0;
              state   <= SEARCH;
            end
          end

          SEARCH: begin
            if (ratio >= entry) segment <= segment + size;
            step <= step + 4'd1;
            if (step == 4'(SEARCH_STEPS - 1)) state <= LOWER;
          end

          LOWER: begin
            lower <= entry;
            below <= ratio < entry;
            state <= UPPER;
          end

          UPPER: begin
            remainder <= {10'd0, offset};
            divisor   <= {10'd0, span};
            quotient  <= '0;
            step      <= '0;
            state     <= FRACTION;
          end

          FRACTION: begin
            remainder <= quotient_bit ? difference[25:0] : trial[25:0];
            quotient  <= {quotient[14:0], quotient_bit};
            step      <= step + 4'd1;
            if (step == 4'(FRACTION_STEPS - 1)) begin
              state <= IDLE;
              if (curve_fault || curve_write) error <= 1'b1;
              else begin
                valid <= 1'b1;
                if (below) code <= 8'd0;
                else if (code_sum[8]) code <= 8'd255;
                else code <= code_sum[7:0];
              end
            end
          end

          default: state <= IDLE;
        endcase
      end
    end

endmodule
