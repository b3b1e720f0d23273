// OLRA's OpenSTA case for a library that holds sky130_fd_sc_hd__inv_1 and __nand3_2:
// y = a & b & c, as a nand3_2 and an inv_1.
module olra_cells (input a, b, c, output y);
  wire n1;
  sky130_fd_sc_hd__nand3_2 u1 (.A(a), .B(b), .C(c), .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(y));
endmodule
