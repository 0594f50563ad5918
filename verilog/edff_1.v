// Error-detecting flip-flop: Q is D at the rising CLK edge, ERR flags a D change while CLK is high.
`timescale 1ns / 1ps
`default_nettype none

module edff_1 (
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
    reg shadow_state;

    // main flop
    always @(posedge CLK)
        main_state <= D;

    // shadow latch, open while CLK is high
    always @(*)
        if (CLK)
            shadow_state = D;

    assign Q = main_state;
    assign ERR = main_state ^ shadow_state;

endmodule

`default_nettype wire
