// OLRA's OpenSTA case for a library that holds sky130_fd_sc_hd__inv_1: two inverters in a row.
module olra_cells (input a, output y);
  wire n1;
  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(y));
endmodule
