// Probe model parameters typed for the logic bench's own test: a, b, c and d are a least-squares fit
// of ln(1.1 MHz * L[k]) at the 16 temperatures of the master curve (run of data/master_curve.json),
// so a probe trimmed to 1.1 MHz follows the curve. Supply slope 6 /V, no regulator drift, and the
// plain ladder of 3.9 mV steps from 0.43 V.
localparam real MODEL_VREF = 0.39;
localparam real MODEL_LAMBDA = 0.0;
localparam real MODEL_LAMBDA2 = 0.0;
localparam real MODEL_RHO = 0.0;
localparam real MODEL_A = -170.412095;
localparam real MODEL_B = -2015.247023;
localparam real MODEL_C = 34.58437526;
localparam real MODEL_D = -0.0658022685;
localparam real MODEL_S0 = 6.0;
localparam real MODEL_S1 = 0.0;
localparam real MODEL_S2 = 0.0;
localparam real MODEL_KAPPA = 0.0;
localparam real MODEL_V0 = 0.63;

function automatic real model_ladder_gain(input logic [6:0] setting);
  model_ladder_gain = (0.43 + 0.0039 * setting) / MODEL_VREF;
endfunction
