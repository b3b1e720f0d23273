# Fixtures of tests/test_extract.py and tests/test_routes.py

Hand-written; no file here comes from the kit or from a Magic run. The numbers are made up,
in Magic's formats, for sky130_fd_sc_hd__inv_1.

- `fake_magic.sh`: a stand-in for `magic`. The test copies it to a temporary folder and passes
  it as the `magic` argument of `extract_cell`. `OLRA_FAKE_MODE` picks one fault (`ok` is a
  whole run); `OLRA_FAKE_DATA` is this folder. It reads `extract.tcl` in its working folder
  (the run folder) for the variant.
- `inv_1_rc.spice`, `inv_1_c.spice`: netlists in the form of Magic 8.3 ext2spice (ngspice format).
- `inv_1.ext`, `inv_1.res.ext`: the lines of a .ext and a .res.ext that OLRA reads
  (`substrate`, `node`, `cap`; `rnode`, `resist`, `killnode`).
- `route.ext`, `route.res.ext`: the same for a route (a made-up 100 um met2 wire with the labels
  A and B). `fake_magic.sh` serves route runs too and reads the route's cell name from
  `extract.tcl`.
