// d_cosim wrapper: ngspice's vlnggen wants one input vector and one output vector
`timescale 1ns / 1ps

module osc_trim_cosim (
    input  wire [2:0] inputs,   // {clk_ref, rst_n, osc}
    output wire [4:0] outputs   // {done, code[3:0]}
);

    osc_trim trim (
        .clk_ref (inputs[2]),
        .rst_n   (inputs[1]),
        .osc     (inputs[0]),
        .code    (outputs[3:0]),
        .done    (outputs[4])
    );

endmodule
