"""OLRA: Open Layer Reach Analyser for sky130_fd_sc_hd cells and wires."""

__version__ = "0.1.0"
