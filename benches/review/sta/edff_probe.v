// Probe netlist for the edff_1 falling-edge checks and the ERR path.
module edff_probe (clk, din, q_short, q_mid, q_late, err_short, err_mid, err_late);
  input clk, din;
  output q_short, q_mid, q_late, err_short, err_mid, err_late;

  wire short_q, short_1, short_d, short_err;
  wire mid_q, mid_1, mid_2, mid_d, mid_err;
  wire late_q, late_1, late_2, late_3, late_4, late_5, late_d, late_err;

  // SHORT PATH
  sky130_fd_sc_hd__dfxtp_1 launch_short (.CLK(clk), .D(din), .Q(short_q));
  sky130_fd_sc_hd__buf_1 short_buffer_1 (.A(short_q), .X(short_1));
  sky130_fd_sc_hd__buf_1 short_buffer_2 (.A(short_1), .X(short_d));
  edff_1 edff_short (.CLK(clk), .D(short_d), .Q(q_short), .ERR(short_err));
  sky130_fd_sc_hd__dfxtp_1 collect_short (.CLK(clk), .D(short_err), .Q(err_short));

  // MID PATH, ABOUT 8 NS
  sky130_fd_sc_hd__dfxtp_1 launch_mid (.CLK(clk), .D(din), .Q(mid_q));
  sky130_fd_sc_hd__dlygate4sd3_1 mid_delay_1 (.A(mid_q), .X(mid_1));
  sky130_fd_sc_hd__dlymetal6s6s_1 mid_delay_2 (.A(mid_1), .X(mid_2));
  sky130_fd_sc_hd__buf_1 mid_buffer_1 (.A(mid_2), .X(mid_d));
  edff_1 edff_mid (.CLK(clk), .D(mid_d), .Q(q_mid), .ERR(mid_err));
  sky130_fd_sc_hd__dfxtp_1 collect_mid (.CLK(clk), .D(mid_err), .Q(err_mid));

  // LATE PATH, ABOUT 9.5 NS
  sky130_fd_sc_hd__dfxtp_1 launch_late (.CLK(clk), .D(din), .Q(late_q));
  sky130_fd_sc_hd__dlygate4sd3_1 late_delay_1 (.A(late_q), .X(late_1));
  sky130_fd_sc_hd__dlymetal6s6s_1 late_delay_2 (.A(late_1), .X(late_2));
  sky130_fd_sc_hd__buf_1 late_buffer_1 (.A(late_2), .X(late_3));
  sky130_fd_sc_hd__buf_1 late_buffer_2 (.A(late_3), .X(late_4));
  sky130_fd_sc_hd__buf_1 late_buffer_3 (.A(late_4), .X(late_5));
  sky130_fd_sc_hd__buf_1 late_buffer_4 (.A(late_5), .X(late_d));
  edff_1 edff_late (.CLK(clk), .D(late_d), .Q(q_late), .ERR(late_err));
  sky130_fd_sc_hd__dfxtp_1 collect_late (.CLK(clk), .D(late_err), .Q(err_late));
endmodule
