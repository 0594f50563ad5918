// Sticky error collector: ERR gathers E0 to E3 at each rising CLK edge until RESET_B clears it.
`timescale 1ns / 1ps
`default_nettype none

module errsticky4_1 (
`ifdef USE_POWER_PINS
    input  wire VPWR,
    input  wire VGND,
    input  wire VPB,
    input  wire VNB,
`endif
    input  wire CLK,
    input  wire E0,
    input  wire E1,
    input  wire E2,
    input  wire E3,
    input  wire RESET_B,
    output wire ERR
);

    reg sticky_state;

    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B)
            sticky_state <= 1'b0;
        else
            sticky_state <= sticky_state | E0 | E1 | E2 | E3;

    assign ERR = sticky_state;

endmodule

`default_nettype wire
