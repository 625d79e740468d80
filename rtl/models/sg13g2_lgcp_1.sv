// Behavioural model of the kit's integrated clock gate for Icarus and Verilator, never synthesised
`timescale 1ns / 1ps

module sg13g2_lgcp_1 (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

    logic enable;

    always_latch
        if (!CLK) enable = GATE;

    assign GCLK = CLK & enable;

endmodule
