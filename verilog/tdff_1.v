// Transition-detector flip-flop: Q is D at the rising CLK edge, ERR is Q xor a pulsed latch.
`timescale 1ns / 1ps
`default_nettype none

module tdff_1 (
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
    reg pulse_state;

    // main flop
    always @(posedge CLK)
        main_state <= D;

    // The pulsed latch closes a fixed time after the edge (the window), so without
    // timing it holds what the main flop took and ERR stays low.
    always @(posedge CLK)
        pulse_state <= D;

    assign Q = main_state;
    assign ERR = main_state ^ pulse_state;

endmodule

`default_nettype wire
