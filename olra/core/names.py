"""OLRA's cells of the kit library (architecture section 1), short names, and its routing layers."""

CELLS = ("inv_1", "clkbuf_4", "buf_8", "nand3_2", "mux2i_1", "a22oi_1", "nor2_1", "and2_2")

# routing layers as the techlef and the KLayout layer map spell them
LAYERS = ("li1", "met1", "met2", "met3", "met4", "met5")
