`timescale 1ns / 1fs

// Real-number model of the analog path from the trim pins to probe_clk, for simulation only.
// The regulator sets vprobe from the ladder's gain at the chosen range and code, with a drift
// that is square in temperature and linear in supply. The ring's frequency follows the
// subthreshold current of its pull-ups, so ln f is a - b/T + c ln T + d T in temperature, with a
// supply slope that moves with T and a square term in vprobe. Each half period is taken from the frequency at its start.
module probe_model (
    input  logic       enable,
    input  real        temperature_c,
    input  real        vdda_v,
    input  logic [1:0] range_sel,
    input  logic [4:0] trim,
    output logic       probe_clk,
    output real        vprobe_v,
    output real        frequency_hz
);

  // Fitted parameters of one corner: MODEL_* and model_ladder_gain(setting)
`ifndef PROBE_MODEL_PARAMS
`define PROBE_MODEL_PARAMS "model/params_typical.svh"
`endif
`include `PROBE_MODEL_PARAMS

  localparam real KELVIN = 273.15;
  localparam real T30_K = KELVIN + 30.0;
  localparam real VDDA_NOMINAL = 1.2;

  // Regulator
  function automatic real regulated(input real kelvin, input real vdda, input logic [6:0] setting);
    real warm;
    warm = kelvin - T30_K;
    return MODEL_VREF * model_ladder_gain(setting)
           * (1.0 + MODEL_LAMBDA * warm + MODEL_LAMBDA2 * warm * warm + MODEL_RHO * (vdda - VDDA_NOMINAL));
  endfunction

  // Ring
  function automatic real ring(input real kelvin, input real vprobe);
    real dv;
    dv = vprobe - MODEL_V0;
    return $exp(MODEL_A - MODEL_B / kelvin + MODEL_C * $ln(kelvin) + MODEL_D * kelvin
                + (MODEL_S0 + MODEL_S1 / kelvin + MODEL_S2 * kelvin) * dv + MODEL_KAPPA * dv * dv);
  endfunction

  assign vprobe_v     = regulated(temperature_c + KELVIN, vdda_v, {range_sel, trim});
  assign frequency_hz = ring(temperature_c + KELVIN, vprobe_v);

  initial probe_clk = 1'b0;

  // A stopped probe (enable low or unknown) holds probe_clk low. The half period is worked out
  // from the inputs here, since the assigned frequency may not be evaluated yet at time 0.
  always begin
    if (enable !== 1'b1) begin
      probe_clk = 1'b0;
      wait (enable === 1'b1);
    end
    #(0.5e9 / ring(temperature_c + KELVIN, regulated(temperature_c + KELVIN, vdda_v, {range_sel, trim})))
      probe_clk = ~probe_clk;
  end

endmodule
