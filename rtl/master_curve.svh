// Master curve of run make master: bench master at typical tt 1.20 V trim code 16, Q4.12, L[k] at -20 + 7k C in bits [16k +: 16]
localparam logic [255:0] MASTER_CURVE = {
    16'h2277, 16'h200F, 16'h1DA1, 16'h1B33, 16'h18C8, 16'h1667, 16'h1415, 16'h11D8,
    16'h0FB3, 16'h0DAE, 16'h0BCB, 16'h0A0E, 16'h0879, 16'h070D, 16'h05CC, 16'h04B4
};
