// The fan-out chain: four inv_1 stages u1 to u4 from port in. Each stage's net holds the A pins
// of five buf_8 (their outputs open) and of the next stage, u4's that of uend, which drives
// inv_1 uload into port out.
module fanout_chain (in, out);
  input in;
  output out;
  wire n1, x1_1, x1_2, x1_3, x1_4, x1_5, n2, x2_1, x2_2, x2_3, x2_4, x2_5, n3, x3_1, x3_2, x3_3,
    x3_4, x3_5, n4, x4_1, x4_2, x4_3, x4_4, x4_5, nend;

  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__buf_8 l1_1 (.A(n1), .X(x1_1));
  sky130_fd_sc_hd__buf_8 l1_2 (.A(n1), .X(x1_2));
  sky130_fd_sc_hd__buf_8 l1_3 (.A(n1), .X(x1_3));
  sky130_fd_sc_hd__buf_8 l1_4 (.A(n1), .X(x1_4));
  sky130_fd_sc_hd__buf_8 l1_5 (.A(n1), .X(x1_5));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__buf_8 l2_1 (.A(n2), .X(x2_1));
  sky130_fd_sc_hd__buf_8 l2_2 (.A(n2), .X(x2_2));
  sky130_fd_sc_hd__buf_8 l2_3 (.A(n2), .X(x2_3));
  sky130_fd_sc_hd__buf_8 l2_4 (.A(n2), .X(x2_4));
  sky130_fd_sc_hd__buf_8 l2_5 (.A(n2), .X(x2_5));
  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__buf_8 l3_1 (.A(n3), .X(x3_1));
  sky130_fd_sc_hd__buf_8 l3_2 (.A(n3), .X(x3_2));
  sky130_fd_sc_hd__buf_8 l3_3 (.A(n3), .X(x3_3));
  sky130_fd_sc_hd__buf_8 l3_4 (.A(n3), .X(x3_4));
  sky130_fd_sc_hd__buf_8 l3_5 (.A(n3), .X(x3_5));
  sky130_fd_sc_hd__inv_1 u4 (.A(n3), .Y(n4));
  sky130_fd_sc_hd__buf_8 l4_1 (.A(n4), .X(x4_1));
  sky130_fd_sc_hd__buf_8 l4_2 (.A(n4), .X(x4_2));
  sky130_fd_sc_hd__buf_8 l4_3 (.A(n4), .X(x4_3));
  sky130_fd_sc_hd__buf_8 l4_4 (.A(n4), .X(x4_4));
  sky130_fd_sc_hd__buf_8 l4_5 (.A(n4), .X(x4_5));
  sky130_fd_sc_hd__inv_1 uend (.A(n4), .Y(nend));
  sky130_fd_sc_hd__inv_1 uload (.A(nend), .Y(out));
endmodule
