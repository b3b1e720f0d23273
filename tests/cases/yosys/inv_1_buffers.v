// OLRA's OpenSTA case for a library that holds sky130_fd_sc_hd__inv_1, __clkbuf_4 and __buf_8:
// y = !a, buffered twice.
module olra_cells (input a, output y);
  wire n1, n2;
  sky130_fd_sc_hd__clkbuf_4 u1 (.A(a), .X(n1));
  sky130_fd_sc_hd__buf_8 u2 (.A(n1), .X(n2));
  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(y));
endmodule
