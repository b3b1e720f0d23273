// Two-cell stage for the wire models' SPEF: inv_1 drives net route into an inv_1 receiver.
module stage (in, out);
  input in;
  output out;
  wire route;

  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(route));
  sky130_fd_sc_hd__inv_1 u2 (.A(route), .Y(out));
endmodule
