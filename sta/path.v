// The buffered met2 path (architecture section 4.8): clkbuf_4 drives four 1000 um met2 nets
// n1 to n4 through three buf_8 repeaters into an inv_1 receiver.
module path (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4;

  sky130_fd_sc_hd__clkbuf_4 u0 (.A(in), .X(n1));
  sky130_fd_sc_hd__buf_8 u1 (.A(n1), .X(n2));
  sky130_fd_sc_hd__buf_8 u2 (.A(n2), .X(n3));
  sky130_fd_sc_hd__buf_8 u3 (.A(n3), .X(n4));
  sky130_fd_sc_hd__inv_1 u4 (.A(n4), .Y(out));
endmodule
