// Canary flip-flop: Q is D at the rising CLK edge, ERR is Q xor a canary flop that takes D through a delay line.
`timescale 1ns / 1ps
`default_nettype none

module cnff_1 (
`ifdef USE_POWER_PINS
    input  wire VPWR,
    input  wire VGND,
    input  wire VPB,
    input  wire VNB,
`endif
    input  wire CLK,
    input  wire D,
    output wire Q,
    output wire ERR
);

    reg main_state;
    reg canary_state;

    // main flop
    always @(posedge CLK)
        main_state <= D;

    // The canary samples D one delay-line length earlier, so without timing it
    // holds what the main flop took and ERR stays low.
    always @(posedge CLK)
        canary_state <= D;

    assign Q = main_state;
    assign ERR = main_state ^ canary_state;

endmodule

`default_nettype wire
