module pipe_small (clk,
    err,
    din,
    dout);
 input clk;
 output err;
 input [1:0] din;
 output dout;

 wire _00_;
 wire _01_;
 wire net1;
 wire \sum_q[0] ;
 wire \sum_err[0] ;
 wire \sum_err[1] ;

 sky130_fd_sc_hd__nand2_1 _28_ (.A(din[0]),
    .B(din[1]),
    .Y(_00_));
 sky130_fd_sc_hd__nand2_1 _29_ (.A(_00_),
    .B(\sum_q[0] ),
    .Y(_01_));
 sky130_fd_sc_hd__buf_1 hold20 (.A(_01_),
    .X(net1));
 sky130_fd_sc_hd__or2_1 _30_ (.A(\sum_err[0] ),
    .B(\sum_err[1] ),
    .X(err));
 edff_1 sum_flop_0 (.CLK(clk),
    .D(net1),
    .Q(\sum_q[0] ),
    .ERR(\sum_err[0] ));
 edff_1 \sum_flop[1]  (.CLK(clk),
    .D(_00_),
    .Q(dout),
    .ERR(\sum_err[1] ));
endmodule
