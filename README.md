# OLRA: Open Layer Reach Analyser

OLRA is a Python kit for sky130 maintainers. It answers one question: how far can a
`sky130_fd_sc_hd` cell drive a wire on each metal layer before the wire, not the gate, sets the
delay? It extracts cells and test routes with Magic, characterises the cells in ngspice into
Liberty (NLDM), fits each metal layer's r and c from the routes, and checks every model against
fresh ngspice runs and against the kit's own tables.

Every number comes from OLRA's own ngspice runs on its own Magic extractions. No table is copied
from a shipped library; a failed run is an error, never a default value.

## Set-up: two commands

    make run     # a venv in .venv, then `olra all`: the default cells at tt into build/
    make test    # pytest, then the signoff configurations (it builds what they judge first)

Both need the machine's tools: `ngspice`, `magic`, `sta` (OpenSTA), `yosys`, `python3`, `patch`,
the sky130A kit under `$PDK_ROOT`, and OpenROAD's flow scripts under `$FLOW_HOME` (for the
sky130hd `setRC.tcl` values shown beside the layer fit). `.ci/run` checks each, prints
`signoff/pending`, and runs `make test`.

## Sign-off

The project's sign-off is the machine's `signoff` command, a tool the project needs. OLRA does not
write, wrap or test the checks it makes. `make test` runs:

    signoff run signoff/cells.toml -D variant=rc   # Liberty of Magic RC extractions
    signoff run signoff/cells.toml -D variant=c    # Liberty of Magic C-only extractions
    signoff run signoff/plain.toml                 # the same method on the kit's plain netlists
    signoff run signoff/wires.toml                 # per-layer r and c against the kit; planted faults

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item stands
on `signoff/pending`, the one list of unmet figures and unbuilt parts; no release while it holds a
row.

## Steps

    olra extract      [--cell C ...] [--variant rc c]               build/extract/<variant>/<cell>.spice
    olra characterise [--cell C ...] [--corner tt] [--variant ...]  build/char/<variant>/<corner>/<cell>.json
    olra liberty      [--corner tt] [--variant ...]                 build/lib/<variant>/olra_<corner>.lib
    olra compare      [--corner tt] [--variant ...]                 build/report/kit_median.csv
    olra routes       [--check]                                     tests/cases/<layer>_<length>um.gds
    olra extract --routes [--layer L ...]                           build/extract/routes/<route>.json
    olra layers                                                     build/report/layers.csv, routes.csv
    olra all          the cell steps on the default cells (inv_1, nand3_2) at tt, then the
                      route extraction and the layer fit

(`python -m olra` is the same command.) Each step reads the files of the step before. Jobs run on
min(nproc, free memory / 2 GB) workers (`OLRA_WORKERS` caps it), one run folder each under
`build/run/`, one thread a ngspice run.

## Method (architecture sections 4.2 and 4.4)

- Netlist variants: `rc` (Magic with `extresist`; supply nets ideal), `c` (Magic, C only) and
  `plain` (the kit's netlist). In `rc`, the C of each net is taken from Magic's `.ext` and spread
  over the net's pieces: Magic's `extresist` adds each net's coupling C to ground a second time
  (a known Magic behaviour), and OLRA does not keep that double count. Magic's own netlist stays in
  the run folder.
- One ngspice session a (cell, corner, variant) loads the models once and sweeps the grid with
  `alterparam`, `reset`, `tran`, `.meas` and `destroy all`. One transient carries both edges.
  The window and maximum step of each transient follow its expected delay.
- Thresholds, units and `slew_derate_from_library` are read from the kit Liberty's header. The
  input is a straight ramp: a table slew s is a 0 to 100 % ramp of s x derate / (0.8 - 0.2).
- Arcs follow the function; every non-controlling side state is simulated and the slowest one is
  written at each grid point. The index grid is the kit's 7 x 7 for each arc.
- Pin `capacitance` is charge over swing; `leakage_power` is measured for every input state;
  `internal_power` is the supply energy of each edge less leakage, less the load's C x V^2 only on
  the output rise, where VPWR charges the load.
- The delivered (variant, corner) pairs are the fixed list `olra/delivered.toml`; a pair left out
  is written under `build/lib/<variant>/left_out/` and stands on `signoff/pending` with its error.

## Routes and layers (architecture sections 4.1 to 4.3)

Each test route is one straight wire at the layer's minimum techlef width, alone in its GDS file,
on `li1` or `met1` to `met5`. The lengths of fit set A are 20, 50, 100, 200, 500, 1000, 2000 and
5000 um; those of check set B, which no fit reads, are 30, 150, 700, 3000 and 7000 um. Layer
numbers come from the kit's KLayout layer properties and widths from the techlef. The drive end
carries a pin square with the label `A` (a port to Magic); the far end carries `B` as a plain
label. Magic 8.3.629's `extresist` crashes when both ends are ports and finds no net when neither
is, so this arrangement is the one that gives a `resist` line from A to B.

Magic runs `extract do resistance`, `extract all`, `ext2sim labels on`, `ext2sim` and
`extresist all` on each route. R is the resistance from A to B through the `.res.ext` network,
C the net's C to substrate from the `.ext`. A non-zero exit, a crash, a time-out, "Nets extracted:
0", a missing `.ext` or `.res.ext`, no `resist` line, A and B not joined, no C, a net on another
layer, or coupling C on a route that should be alone is an error naming the route.

`olra layers` fits r and c per layer as least-squares slopes over set A and reads each route of
2000 um and longer on its own. The figure `layer_r_<layer>` is the worst |error| of the slope and
of those routes against the techlef nom value (r = RPERSQ / width, c = CPERSQDIST x width +
2 x EDGECAPACITANCE); `layer_c_<layer>` is the same for C. Both are gated at 5 % by
`signoff/wires.toml`. The Magic tech file's values, OpenROAD's `setRC.tcl` for sky130hd and the
lecture's empirical capacitance formula stand beside them in `build/report/layers.csv`, not gated.

## Layout

    olra/            the package, one module a step (kit, routes, extract, spice, measure,
                     characterise, tables, liberty, compare, layers, metrics, delivered, bench,
                     jobs, cli); decks/ and magic/ templates
    signoff/         signoff configurations, the locked limits files, and pending
    lib/             small committed Liberty samples (generated; the header names the command)
    tests/           pytest; tests/cases holds OLRA's own test inputs (the routes among them),
                     tests/faults the planted faults of signoff/wires.toml
    docs/review.md   the project's review table (the plan's design review, finding by finding)
    doc/design_review.rst  cases of the second review of the plan that held, with their runs
    reports/         short committed reports; every figure names the run that made it
