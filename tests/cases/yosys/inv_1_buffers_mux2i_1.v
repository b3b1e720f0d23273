// OLRA's OpenSTA case for a library that holds sky130_fd_sc_hd__inv_1, __clkbuf_4, __buf_8 and
// __mux2i_1: y = s ? b : a, buffered twice and inverted back.
module olra_cells (input a, b, s, output y);
  wire n1, n2, n3;
  sky130_fd_sc_hd__mux2i_1 u1 (.A0(a), .A1(b), .S(s), .Y(n1));
  sky130_fd_sc_hd__clkbuf_4 u2 (.A(n1), .X(n2));
  sky130_fd_sc_hd__buf_8 u3 (.A(n2), .X(n3));
  sky130_fd_sc_hd__inv_1 u4 (.A(n3), .Y(y));
endmodule
