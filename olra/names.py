"""OLRA's cells of the kit library (architecture section 1), short names."""

CELLS = ("inv_1", "clkbuf_4", "buf_8", "nand3_2", "mux2i_1", "a22oi_1")
