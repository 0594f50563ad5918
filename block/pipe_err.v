// Three-stage pipeline register of Ivmon error-detecting flops with a sticky error collector.
`default_nettype none

module pipe_err (
    input  wire       clk,
    input  wire       reset_b,
    input  wire [3:0] din,
    output wire [3:0] dout,
    output wire       err
);

    wire [3:0] input_q;
    wire [3:0] input_err;
    wire [3:0] sum;
    wire [3:0] sum_q;
    wire [3:0] sum_err;
    wire [3:0] mix;
    wire [3:0] mix_err;
    wire [2:0] group_err;

    // INPUT STAGE
    cnff_1 input_flop_0 (.CLK(clk), .D(din[0]), .Q(input_q[0]), .ERR(input_err[0]));
    cnff_1 input_flop_1 (.CLK(clk), .D(din[1]), .Q(input_q[1]), .ERR(input_err[1]));
    cnff_1 input_flop_2 (.CLK(clk), .D(din[2]), .Q(input_q[2]), .ERR(input_err[2]));
    cnff_1 input_flop_3 (.CLK(clk), .D(din[3]), .Q(input_q[3]), .ERR(input_err[3]));

    // ADDER AND SUM STAGE
    assign sum = input_q + {input_q[0], input_q[3:1]};

    edff_1 sum_flop_0 (.CLK(clk), .D(sum[0]), .Q(sum_q[0]), .ERR(sum_err[0]));
    edff_1 sum_flop_1 (.CLK(clk), .D(sum[1]), .Q(sum_q[1]), .ERR(sum_err[1]));
    edff_1 sum_flop_2 (.CLK(clk), .D(sum[2]), .Q(sum_q[2]), .ERR(sum_err[2]));
    edff_1 sum_flop_3 (.CLK(clk), .D(sum[3]), .Q(sum_q[3]), .ERR(sum_err[3]));

    // MIXING AND OUTPUT STAGE
    assign mix = sum_q ^ ({sum_q[0], sum_q[3:1]} & {sum_q[1:0], sum_q[3:2]});

    tdff_1 mix_flop_0 (.CLK(clk), .D(mix[0]), .Q(dout[0]), .ERR(mix_err[0]));
    tdff_1 mix_flop_1 (.CLK(clk), .D(mix[1]), .Q(dout[1]), .ERR(mix_err[1]));
    tdff_1 mix_flop_2 (.CLK(clk), .D(mix[2]), .Q(dout[2]), .ERR(mix_err[2]));
    tdff_1 mix_flop_3 (.CLK(clk), .D(mix[3]), .Q(dout[3]), .ERR(mix_err[3]));

    // ERROR COLLECTION
    errsticky4_1 input_collector (
        .CLK(clk), .RESET_B(reset_b),
        .E0(input_err[0]), .E1(input_err[1]), .E2(input_err[2]), .E3(input_err[3]),
        .ERR(group_err[0])
    );
    errsticky4_1 sum_collector (
        .CLK(clk), .RESET_B(reset_b),
        .E0(sum_err[0]), .E1(sum_err[1]), .E2(sum_err[2]), .E3(sum_err[3]),
        .ERR(group_err[1])
    );
    errsticky4_1 mix_collector (
        .CLK(clk), .RESET_B(reset_b),
        .E0(mix_err[0]), .E1(mix_err[1]), .E2(mix_err[2]), .E3(mix_err[3]),
        .ERR(group_err[2])
    );
    errsticky4_1 root_collector (
        .CLK(clk), .RESET_B(reset_b),
        .E0(group_err[0]), .E1(group_err[1]), .E2(group_err[2]), .E3(1'b0),
        .ERR(err)
    );

endmodule

`default_nettype wire
