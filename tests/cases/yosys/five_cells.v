// OLRA's OpenSTA case for a library that holds sky130_fd_sc_hd__inv_1, __clkbuf_4, __buf_8,
// __nand3_2 and __mux2i_1: y = c ? (s ? b : a) : 1, through every cell.
module olra_cells (input a, b, c, s, output y);
  wire n1, n2, n3, n4;
  sky130_fd_sc_hd__mux2i_1 u1 (.A0(a), .A1(b), .S(s), .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__clkbuf_4 u3 (.A(n2), .X(n3));
  sky130_fd_sc_hd__nand3_2 u4 (.A(n3), .B(c), .C(c), .Y(n4));
  sky130_fd_sc_hd__buf_8 u5 (.A(n4), .X(y));
endmodule
