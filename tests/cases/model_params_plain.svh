// Probe model parameters typed for the model's own tests: ln f = a - b/T at v0, a supply slope of
// 6 /V, 1.1 MHz at 30 C and 0.63 V, and a ladder of 3.9 mV steps from 0.43 V at setting 0.
localparam real MODEL_VREF = 0.39;
localparam real MODEL_LAMBDA = 0.0;
localparam real MODEL_LAMBDA2 = 0.0;
localparam real MODEL_RHO = 0.0;
localparam real MODEL_A = 21.2408;
localparam real MODEL_B = 2221.0;
localparam real MODEL_C = 0.0;
localparam real MODEL_D = 0.0;
localparam real MODEL_S0 = 6.0;
localparam real MODEL_S1 = 0.0;
localparam real MODEL_S2 = 0.0;
localparam real MODEL_KAPPA = 0.0;
localparam real MODEL_V0 = 0.63;

function automatic real model_ladder_gain(input logic [6:0] setting);
  model_ladder_gain = (0.43 + 0.0039 * setting) / MODEL_VREF;
endfunction
