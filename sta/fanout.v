// The fan-out path: inv_1 u1 drives net out1, which holds the A pins of five buf_8 (their
// outputs open), the A pin of inv_1 uend and the output port out1. uend drives inv_1 uload.
module fanout (in, out1, out);
  input in;
  output out1, out;
  wire n2, x1, x2, x3, x4, x5;

  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(out1));
  sky130_fd_sc_hd__buf_8 b1 (.A(out1), .X(x1));
  sky130_fd_sc_hd__buf_8 b2 (.A(out1), .X(x2));
  sky130_fd_sc_hd__buf_8 b3 (.A(out1), .X(x3));
  sky130_fd_sc_hd__buf_8 b4 (.A(out1), .X(x4));
  sky130_fd_sc_hd__buf_8 b5 (.A(out1), .X(x5));
  sky130_fd_sc_hd__inv_1 uend (.A(out1), .Y(n2));
  sky130_fd_sc_hd__inv_1 uload (.A(n2), .Y(out));
endmodule
