// d_cosim wrapper of sar10_logic with one input vector and one output vector.

module sar10_cosim (
    input  logic [2:0]  inputs,   // {clk, rst_n, cmp}
    output logic [30:0] outputs   // {sample, clkc_en, dp[8:0], dn[8:0], code[9:0], valid}
);

    // vlnggen lists ports in its own order, so every signal travels in one of two vectors. The d_cosim
    // node lists run from the most significant bit down.
    sar10_logic logic_core (
        .clk     (inputs[2]),
        .rst_n   (inputs[1]),
        .cmp     (inputs[0]),
        .sample  (outputs[30]),
        .clkc_en (outputs[29]),
        .dp      (outputs[28:20]),
        .dn      (outputs[19:11]),
        .code    (outputs[10:1]),
        .valid   (outputs[0])
    );

endmodule
