// The FO4 chain: six inv_1 stages u1 to u6 from port in. Each stage's net holds the A pins of
// three inv_1 (their outputs open) and of the next stage, u6's that of uend, which drives
// inv_1 uload into port out.
module fo4_chain (in, out);
  input in;
  output out;
  wire n1, x1_1, x1_2, x1_3, n2, x2_1, x2_2, x2_3, n3, x3_1, x3_2, x3_3, n4, x4_1, x4_2, x4_3, n5,
    x5_1, x5_2, x5_3, n6, x6_1, x6_2, x6_3, nend;

  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__inv_1 l1_1 (.A(n1), .Y(x1_1));
  sky130_fd_sc_hd__inv_1 l1_2 (.A(n1), .Y(x1_2));
  sky130_fd_sc_hd__inv_1 l1_3 (.A(n1), .Y(x1_3));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__inv_1 l2_1 (.A(n2), .Y(x2_1));
  sky130_fd_sc_hd__inv_1 l2_2 (.A(n2), .Y(x2_2));
  sky130_fd_sc_hd__inv_1 l2_3 (.A(n2), .Y(x2_3));
  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__inv_1 l3_1 (.A(n3), .Y(x3_1));
  sky130_fd_sc_hd__inv_1 l3_2 (.A(n3), .Y(x3_2));
  sky130_fd_sc_hd__inv_1 l3_3 (.A(n3), .Y(x3_3));
  sky130_fd_sc_hd__inv_1 u4 (.A(n3), .Y(n4));
  sky130_fd_sc_hd__inv_1 l4_1 (.A(n4), .Y(x4_1));
  sky130_fd_sc_hd__inv_1 l4_2 (.A(n4), .Y(x4_2));
  sky130_fd_sc_hd__inv_1 l4_3 (.A(n4), .Y(x4_3));
  sky130_fd_sc_hd__inv_1 u5 (.A(n4), .Y(n5));
  sky130_fd_sc_hd__inv_1 l5_1 (.A(n5), .Y(x5_1));
  sky130_fd_sc_hd__inv_1 l5_2 (.A(n5), .Y(x5_2));
  sky130_fd_sc_hd__inv_1 l5_3 (.A(n5), .Y(x5_3));
  sky130_fd_sc_hd__inv_1 u6 (.A(n5), .Y(n6));
  sky130_fd_sc_hd__inv_1 l6_1 (.A(n6), .Y(x6_1));
  sky130_fd_sc_hd__inv_1 l6_2 (.A(n6), .Y(x6_2));
  sky130_fd_sc_hd__inv_1 l6_3 (.A(n6), .Y(x6_3));
  sky130_fd_sc_hd__inv_1 uend (.A(n6), .Y(nend));
  sky130_fd_sc_hd__inv_1 uload (.A(nend), .Y(out));
endmodule
