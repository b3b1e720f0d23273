// OLRA's Yosys mapping case: a small combinational design, mapped by tests/test_yosys_map.py
// with `synth` and `abc -liberty` to each library that `olra liberty` writes.
module olra_map (
  input  a, b, c, d,
  output y,      // !((a & b & c) | d)
  output z,      // a ^ b
  output m       // majority of a, b, c
);
  assign y = ~((a & b & c) | d);
  assign z = a ^ b;
  assign m = (a & b) | (a & c) | (b & c);
endmodule
