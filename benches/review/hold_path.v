// Hold-padding path of eight delay gates and eight buffers, as in hold_path_ratio.sp.
module hold_path (input in, output out);
  wire n0, n1, n2, n3, n4, n5, n6, n7, n8, n9, n10, n11, n12, n13, n14, n15;
  sky130_fd_sc_hd__buf_1 xdrv (.A(in), .X(n0));
  sky130_fd_sc_hd__dlygate4sd1_1 xd1 (.A(n0), .X(n1));
  sky130_fd_sc_hd__dlygate4sd1_1 xd2 (.A(n1), .X(n2));
  sky130_fd_sc_hd__dlygate4sd1_1 xd3 (.A(n2), .X(n3));
  sky130_fd_sc_hd__dlygate4sd1_1 xd4 (.A(n3), .X(n4));
  sky130_fd_sc_hd__dlygate4sd1_1 xd5 (.A(n4), .X(n5));
  sky130_fd_sc_hd__dlygate4sd1_1 xd6 (.A(n5), .X(n6));
  sky130_fd_sc_hd__dlygate4sd1_1 xd7 (.A(n6), .X(n7));
  sky130_fd_sc_hd__dlygate4sd1_1 xd8 (.A(n7), .X(n8));
  sky130_fd_sc_hd__buf_1 xb1 (.A(n8), .X(n9));
  sky130_fd_sc_hd__buf_1 xb2 (.A(n9), .X(n10));
  sky130_fd_sc_hd__buf_1 xb3 (.A(n10), .X(n11));
  sky130_fd_sc_hd__buf_1 xb4 (.A(n11), .X(n12));
  sky130_fd_sc_hd__buf_1 xb5 (.A(n12), .X(n13));
  sky130_fd_sc_hd__buf_1 xb6 (.A(n13), .X(n14));
  sky130_fd_sc_hd__buf_1 xb7 (.A(n14), .X(n15));
  sky130_fd_sc_hd__buf_1 xb8 (.A(n15), .X(out));
endmodule
