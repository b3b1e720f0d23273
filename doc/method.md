# OLRA method

OLRA answers its question in steps. Each step is one `olra` subcommand: it reads the files of the
step before under `build/` and writes its own, so any step can be run alone from what is on disk.
Every figure here names the run of `reports/summary.md` that made it, and the sections follow the
flow from the cell extraction to the report.

## Steps

    olra extract      [--cell C ...] [--variant rc c]               build/extract/<variant>/<cell>.spice
    olra characterise [--cell C ...] [--corner tt] [--variant ...]  build/char/<variant>/<corner>/<cell>.json
    olra refine       [--cell C ...] [--corner tt] [--variant ...]  olra/grids.toml, build/report/refine.csv
    olra liberty      [--corner tt] [--variant ...]                 build/lib/<variant>/olra_<corner>.lib
    olra compare      [--corner tt] [--variant ...]                 build/report/kit_median.csv
    olra midpoints    the fixed sample (nand3_2, c, tt)              build/report/midpoints_c_tt_nand3_2.csv
    olra routes       [--check]                                     tests/cases/<layer>_<length>um.gds
    olra extract --routes [--layer L ...]                           build/extract/routes/<route>.json
    olra layers                                                     build/report/layers.csv, routes.csv
    olra reduce                                                     build/reduce/, build/spef/<model>/<net>.spef
    olra wires        [--study] [--layer L ...]                     build/report/wires.csv, step_delay.csv
                                                                    (--study: wires_study.csv, wires_greatest.csv)
    olra path                                                       build/report/path.csv, path_stages.csv, build/sdf/
    olra fanout                                                     build/report/fanout.csv
    olra rclass       [--cell nand3_2]                              build/report/rclass_<cell>.csv, rclass_r_<cell>.csv
    olra intrinsic    [--cell C ...] [--corner tt] [--variant ...]  build/chain/, build/report/intrinsic.csv
    olra drive        [--cell C ...] [--layer L ...] [--variant rc] build/chain/, build/report/drive.csv
    olra reach        [--gates-per-clock 25] [--wire-share 0.5] [--die-side-mm D] [--density N]
                                                                    build/report/reach.csv
    olra resizer                                                    build/report/resizer.csv
    olra peers                                                      build/report/peers.csv
    olra report                                                     build/report/report.md, hist_*.png
    olra all          the cell steps on the default cells (CI's sample) at tt on the
                      committed grids, the midpoint sample, the route extraction and the layer fit, the rc extraction of the wire check's
                      drivers (inv_1, buf_8), reduce, wires, the path, the fan-out path and the Resizer, then the chain sessions of
                      olra/sample.toml (t_int and t_ramp on every delivered pair; L_d, L_x,
                      L_s and L_slew of inv_1 on all six layers for rc, and L_s at the Resizer's
                      input slews), then reach at its defaults and the peer report

(`python -m olra` is the same command.) Each step reads the files of the step before.
`olra --build DIR STEP ...` reads and writes under DIR in place of `build/` (the release uses
`build/release`).

## Extraction (architecture section 4.2)

Netlist variants: `rc` (Magic with `extresist`; supply nets ideal), `c` (Magic, C only) and
`plain` (the kit's netlist). In `rc`, the C of each net is taken from Magic's `.ext` and spread
over the net's pieces: Magic's `extresist` adds each net's coupling C to ground a second time
(a known Magic behaviour), and OLRA does not keep that double count. Magic's own netlist stays in
the run folder.

## Characterisation and index grids (architecture section 4.4)

- One ngspice session a (cell, corner, variant) loads the models once and sweeps the grid with
  `alterparam`, `reset`, `tran`, `.meas` and `destroy all`. One transient carries both edges.
  The window and maximum step of each transient follow its expected delay: half the ramp, plus
  0.69 x R x (load + C) with R = 20 kohm / N and C = 5 fF x N for a cell of drive N (buf_8: 8),
  plus one x1 stage on a path of positive sense (a buffer, or mux2i_1's S when Y follows it).
  The window is 10 expected delays and the maximum step 1/200 of one.
- Thresholds, units and `slew_derate_from_library` are read from the kit Liberty's header. The
  input is a straight ramp: a table slew s is a 0 to 100 % ramp of s x derate / (0.8 - 0.2).
- Arcs follow the function; every non-controlling side state is simulated and the slowest one is
  written at each grid point.
- Index grids (`make refine`, `olra/cells/refine.py`): each arc starts from the kit's 7 x 7. OLRA
  measures the arithmetic midpoint of every interval (every point off the grid when a midpoint is
  set between each two index points, on a grid line or in a cell's centre), interpolates the arc's
  own tables there, and adds the interval's midpoint to an index wherever a `cell_rise`,
  `cell_fall`, `rise_transition` or `fall_transition` misses 4 % or 1.6 ps (the aim, inside the
  specification's 5 % or 2 ps). A cell's centre adds the axis whose point would make it hold. At
  most 3 rounds add points, and an index holds at most 14 points. The final grid's midpoints are
  judged at 5 % or 2 ps; an arc that misses is left out of the written Liberty and stands on
  `signoff/pending` as `olra:arcs:<variant>/<corner>/<cell>/<pin>-><output>` with its worst
  midpoint. Each table carries its arc's own `index_1` and `index_2`.
- The grids are committed in `olra/grids.toml` (written by `olra refine`), each with a digest of
  what it was refined on: the netlist's topology (ports, devices, and the nodes of every R and C,
  in any order), the model file and section, the corner's voltage and temperature, and for `rc`
  and `c` the Magic scripts. Each net's total R and C is kept beside the digest and compared
  within 1e-4: Magic's `extresist` prints some values a unit apart in the sixth digit from run to
  run, so no exact digest of the values repeats. OLRA writes each netlist's C in a fixed order.
  `olra characterise` builds on the committed grids and fails, naming the input that moved, when
  the digest differs; run `make refine`, then `make samples`, and commit both. `olra all` then
  measures every midpoint of one fixed sample (nand3_2, `c`, tt) again and fails if one misses 5 %
  or 2 ps.
- Power tables share the arc's grid; their midpoint error is written to the refinement result
  (`build/refine/`) and not bounded.
- Pin `capacitance` is the charge over the whole swing. A real pin takes much of that charge
  late, after its own first stage has switched. When a driver loaded by real pins reaches its
  delay threshold, it has moved only the charge up to the pins' own delay threshold, and the rest
  slows the second half of its edge, which the next stage feels. One capacitor a pin and edge
  can't carry both. `rise_capacitance` and `fall_capacitance` are the charge taken until the pin
  crosses the output delay threshold of its edge (50 %), over the swing to it, plus 0.44 of the
  difference between the edge's whole-swing capacitance and that figure. A share of 0 times a
  ramp-fed driver right and every later stage fast; a share of 1 is the whole-swing charge and
  overloads the driver. 0.44 makes the worst error of the fan-out path and of the fan-out chain
  least over rc, c and plain (run CAP-1, Fan-out path below). The FO4 chain and the buffered
  met2 path were left out of that choice. Each figure is the mean over the arc's grid of its
  largest side state, like `capacitance`. Signoff holds every written pin capacitance within a
  factor of 1.35 of the whole-swing charge, so neither goes below `capacitance` / 1.34. Every
  delivered pin lies at least 13 % above that floor (clkbuf_4 A's fall in rc, run CAP-2).
- `leakage_power` is measured for every input state;
  `internal_power` is the supply energy of each edge less leakage, less the load's C x V^2 only on
  the output rise, where VPWR charges the load. The load hangs on a 0 V source, and the C x V^2
  taken off is vdd times the charge measured into it on the same time points as VPWR's, so that
  at a large load the two integrals' errors cancel (buf_8 at 5 pF draws about 16 pJ for an
  internal energy of 0.05 pJ in run CI-13 of `reports/summary.md`).

The delivered pins at tt, in fF, with each edge's share of `capacitance` (run CAP-2):

| pin | rc capacitance | rc rise | rc fall | c rise | c fall | plain capacitance | plain rise | plain fall |
|---|---|---|---|---|---|---|---|---|
| inv_1 A | 2.424 | 2.324 (0.96) | 2.144 (0.88) | 2.336 (0.96) | 2.151 (0.89) | 2.056 | 2.004 (0.97) | 1.815 (0.88) |
| clkbuf_4 A | 2.311 | 2.180 (0.94) | 1.956 (0.85) | 2.193 (0.95) | 1.965 (0.85) | 1.708 | 1.698 (0.99) | 1.471 (0.86) |
| buf_8 A | 7.345 | 7.092 (0.97) | 6.359 (0.87) | 7.121 (0.97) | 6.383 (0.87) | 6.169 | 6.170 (1.00) | 5.445 (0.88) |
| and2_2 A | 1.646 | 1.509 (0.92) | 1.476 (0.90) | 1.513 (0.92) | 1.478 (0.90) | 1.090 | 1.007 (0.92) | 0.976 (0.90) |
| and2_2 B | 1.616 | 1.474 (0.91) | 1.430 (0.88) | 1.479 (0.92) | 1.432 (0.89) | 1.065 | 1.009 (0.95) | 0.966 (0.91) |

c's `capacitance` lies within 0.1 % of rc's. A rising pin takes more of its charge before 50 %
than a falling one, so the falls carry most of the late share.

## Liberty and the delivered list

The delivered (variant, corner) pairs are the fixed list `olra/delivered.toml`. Within a pair
it names the cells and arcs (as `cell/pin->output`) left out of the written Liberty, by the
check they miss: `left_out` for the kit median, `left_out_arcs` for exactly the arcs whose
committed grid misses a midpoint, and `intrinsic_left_out` for the whole cells that miss
`intrinsic_self`. A cell left out is written under `build/lib/<variant>/left_out/` for study, is
still built and measured on every run, and stands on `signoff/pending` with its figure.
`tests/test_left_out.py` fails when that figure is more than 0.1 point from the one the build
just measured, or when the cell or arc now meets its bound and should be delivered. The
intrinsic bench reads its pairs, cells and arcs from this list alone, the path takes its variant
from it (Buffered met2 path) and `olra reach` its delivered rows, so that no bench can go red on
a missing file or skip a part by itself.

## Routes and layers (architecture sections 4.1 to 4.3)

Each test route is one straight wire at the layer's minimum techlef width, alone in its GDS file,
on `li1` or `met1` to `met5`. The lengths of fit set A are 20, 50, 100, 200, 500, 1000, 2000 and
5000 um; those of check set B, which no fit reads, are 30, 150, 700, 3000 and 7000 um. A third
set, L, holds the wire check's greatest lengths and the lengths 10 % past them (see Wire models).
Layer numbers come from the kit's KLayout layer properties and widths from the techlef. The drive
end carries a pin square with the label `A` (a port to Magic); the far end carries `B` as a plain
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

## Wire models (architecture sections 4.5 and 4.6)

A wire is an RC tree (`olra/wires/rctree.py`): the extracted R and C spread over 100 equal pi
sections, so its Elmore delay is exactly RC / 2. `olra/wires/reduce.py` builds three reduced
models from a tree, each keeping its path R, total C and Elmore delay T_D.

| model | form | values |
|---|---|---|
| `elmore` | R_a, one C node, R_b | R_a = T_D / C_tot, C_tot on the node, R_b = R_path - R_a |
| `pi1` | C_near, R_path, C_far | C_far = T_D / R_path, C_near = C_tot - C_far |
| `pi3` | three equal R, four C nodes | each tree C split between the two nodes around its place on the path, by distance |

`olra reduce` (`olra/wires/spef.py`) builds the check nets from the fitted per-um r and c and
writes each model as JSON under `build/reduce/` and as SPEF (`*D_NET`, ps, fF, ohm, `PIN_CAP
NONE`) under `build/spef/<model>/`. The net joins `u1:Y` to `u2:A` of the two-cell netlist
`sta/stage.v`. OpenSTA reads every SPEF in one session with no warning, and `report_net` must give
the model's C_tot. `sta/stage.tcl` times the stage through one net.

`olra wires` judges the models in a stage. The driver is `inv_1` or `buf_8` (Magic rc), fed by a
50 ps ramp. The receiver is an `inv_1` loaded by an `inv_1`. The reference wire is the route's
own extraction as 100 segments. Each check length is a set-B length (30, 150, 700, 3000 and
7000 um) or a set-L length. The set-L lengths are each greatest length of pi1 and elmore and
10 % past it. They are drawn and extracted like the other routes, and no fit reads them. One
ngspice session a (driver, layer) simulates the reference and the three models side by side in
each transient, both edges in one. Figures are the stage delay (driver input 50 % to receiver
input 50 %) and the receiver-input slew (20 % to 80 %). `--layer` runs the sessions of the
layers named and writes the report of those layers only. signoff then fails the other layers'
rows for want of a value, and a report never mixes sessions of two runs. The planted fault
`pi_c_far` rebuilds this way on met2, because signoff simulates the fault's row alone.

| figure | bound | lengths judged |
|---|---|---|
| `wires_pi3_<layer>` | 3 % | every check length |
| `slew_pi3_<layer>` | 5 % | every check length |
| `wires_pi1_<layer>`, `wires_elmore_<layer>` | 5 % | up to the greatest length in `olra/wires_scope.toml` |
| `slew_pi1_<layer>`, `slew_elmore_<layer>` | 5 % | up to the same greatest length |

pi1 and elmore keep T_D but not the distributed line's waveform, so each has a greatest length a
layer. These lengths come from `olra wires --study`, which runs the stage from 10 to 10240 um in
half octaves with the fitted wire as reference, and writes `build/report/wires_greatest.csv`. A
greatest length is the last study length up to which both the stage delay and the receiver-input
slew hold 5 % for both drivers and both edges. OpenSTA takes the receiver's input slew from the
net it is given, so a model whose delay holds but whose slew is off would still move the next
cell's delay. The study's table also gives the length that delay alone would allow, and which of
the two missed first. The SPEF writer refuses pi1 and elmore nets longer than their greatest
length. The delay and slew errors 10 % past it stand on `signoff/pending`.

The same step checks two invariants and fails on a violation. The first is that delay rises with
length on every set-B series. The second is that the 50 % step delay of each route's tree, and
of random trees from a fixed seed, is within its Elmore delay. For the second, each tree is scaled
to T_D = 1 ns and driven by a step of T_D / 1000, with a maximum step of T_D / 1000. t50 / T_D is
written to `build/report/step_delay.csv` and judged at 1 + 1e-3.

## Buffered met2 path (architecture section 4.8)

The path is a `clkbuf_4` driving three `buf_8` repeaters and an `inv_1` receiver over four met2
nets (`sta/path.v`). Each net is the Magic extraction of the 1000 um met2 test route (892.8 ohm,
77.98 fF, run CI-4), so OpenSTA and ngspice see the same R and C. `olra path` times it both ways.

| tool | cells | nets | input |
|---|---|---|---|
| ngspice (`olra/decks/path.sp`) | the path variant's Magic extractions | 100 equal segments each | a straight ramp of 50 ps table slew, both edges in one transient |
| OpenSTA (`sta/path.tcl`) | the path variant's tt Liberty, and the kit's tt Liberty beside it | `pi3` SPEF, and `pi1` and `elmore` where their stated met2 length reaches 1000 um | `set_input_transition 0.05` |

OpenSTA's delay calculator is set in the script, because the default may change between
versions. The gated timing uses `dmp_ceff_elmore` (the default of OpenSTA 3.1.0), and `arnoldi`
is reported beside it.

The path variant is the first of rc and c whose delivered list (`olra/delivered.toml`) keeps
every arc of the three cells, and whose written Liberty holds them. The path delay runs from
u0/A at 50 % to the receiver's input u4/A at 50 %, for a rising and a falling input. The gated
figure is signoff's `path_met2`, the larger |error| of the two edges of OpenSTA
(`dmp_ceff_elmore`) with OLRA's Liberty and the `pi3` SPEF against ngspice, bound 10 %, at tt.
The input slew at u0/A must read 50 ps in both tools, and each pin's ngspice edge is the rail it
settles to, so a swapped edge in either tool is an error. elmore's greatest met2 length is
453 um, so its row in `build/report/path.csv` says it was not timed and why. pi1 reaches 1280 um
and is timed. Every OpenSTA run through a SPEF writes the path's SDF, and a second run reads it
back in place of the SPEF. Its path delay must lie within 0.1 % of the first's, and any warning
from either run is an error. OpenSTA's `report_net` must give each net the route's C.
`build/report/path_stages.csv` sets the two tools side by side pin by pin (arrival, the stage's
own delay, and slew), so a miss can be placed.

Run CAP-2 (`olra path` in the flow's build):

| input edge | Liberty | SPEF | calculator | OpenSTA | ngspice | error | SDF read back |
|---|---|---|---|---|---|---|---|
| rise | OLRA rc | pi3 (judged) | dmp_ceff_elmore | 949.27 ps | 979.34 ps | -3.07 % | +0.0001 % |
| fall | OLRA rc | pi3 (judged) | dmp_ceff_elmore | 922.53 ps | 979.56 ps | -5.82 % | -0.0001 % |
| rise | OLRA rc | pi3 | arnoldi | 962.98 ps | 979.34 ps | -1.67 % | +0.0001 % |
| fall | OLRA rc | pi3 | arnoldi | 953.21 ps | 979.56 ps | -2.69 % | 0 % |
| rise | OLRA rc | pi1 | dmp_ceff_elmore | 964.12 ps | 979.34 ps | -1.55 % | -0.0001 % |
| fall | OLRA rc | pi1 | dmp_ceff_elmore | 933.79 ps | 979.56 ps | -4.67 % | +0.0001 % |
| rise | kit tt | pi3 | dmp_ceff_elmore | 999.18 ps | 979.34 ps | +2.03 % | 0 % |
| fall | kit tt | pi3 | dmp_ceff_elmore | 935.27 ps | 979.56 ps | -4.52 % | -0.0001 % |

Most of the fall edge's miss is in the repeaters. OpenSTA gives each buf_8 stage 7.5 to 8.9 % less
delay than ngspice and an output slew 11.1 to 12.9 % smaller, while each wire's own delay lies 5.5
to 7.9 % short (CAP-2, `path_stages.csv`). The first stage simulated again in a deck of the
test's own (`tests/test_path_built.py`, on PATH-1's build) gives 298.94 ps rising and 284.32 ps
falling at u1/A, against the path deck's 298.94 and 284.29 ps. Two planted faults guard the gate. In
`path_half_wire_c` the ngspice nets carry half their inner C, and signoff catches it at 35.2 %.
In `path_spef_r_kohm` the path's SPEF declares kohm over values in ohm, and signoff catches it at
13745 % (CAP-2). A fault of R alone is a weak test of this gate: with the SPEF's R halved
the path reads -7.8 and -12.4 % (run PATH-3), because each wire's own delay is only about a sixth
of its stage.

## Fan-out path

The buffered path loads each cell with a long wire and one pin, so a pin's own capacitance is a
small share of every load there. The fan-out path (`sta/fanout.v`) loads a weak cell with real
pins alone. Port `in` drives inv_1 `u1`, whose output net `out1` holds the A pins of five buf_8
(their outputs open), the A pin of inv_1 `uend` and the output port `out1`. `uend` drives inv_1
`uload`, whose output is port `out`. There is no wire. `olra fanout` times it in ngspice
(`olra/decks/fanout.sp`, the variant's own netlists, a straight ramp of 50 ps table slew, both
edges in one transient) and in OpenSTA (`sta/fanout.tcl`, the variant's written tt Liberty,
`set_input_transition 0.05`, `set_load 0` on both ports), for every delivered tt variant. The
figures are signoff's `path_fanout_rc`, `path_fanout_c` and `path_fanout_plain`: the largest
|error| of the arrival at `out1` and at `out` over both input edges, bound 10 %, at tt.

`olra fanout` times two chains of the same kind as well, each net joining pins with no wire and
each ended by inv_1 `uend` driving inv_1 `uload` into port `out`. The FO4 chain
(`sta/fo4_chain.v`) has six inv_1 stages, each loaded by three inv_1 and the next stage. The
fan-out chain (`sta/fanout_chain.v`) has four inv_1 stages, each loaded by five buf_8 and the
next stage. Both are timed from `in` to `uend/A`, so every stage after the first is fed by the
real edge of the one before. The figures are `path_fo4_<variant>` and `path_chain_<variant>`,
the worse |error| of the two input edges, bound 10 %, at tt. The fan-out chain settles later
than the fan-out path, so its deck gives each edge 2.5 ns against 2 ns.

Run CAP-2, each cell OpenSTA / ngspice:

| variant | in to out1, rise | in to out1, fall | in to out, rise | in to out, fall |
|---|---|---|---|---|
| rc | 138.03 / 126.57 ps (+9.06 %) | 322.36 / 315.25 ps (+2.26 %) | 260.44 / 257.04 ps (+1.32 %) | 432.87 / 430.04 ps (+0.66 %) |
| c | 137.32 / 125.94 ps (+9.04 %) | 321.07 / 312.66 ps (+2.69 %) | 257.77 / 253.69 ps (+1.61 %) | 429.88 / 425.73 ps (+0.98 %) |
| plain | 118.09 / 109.01 ps (+8.33 %) | 276.58 / 271.91 ps (+1.72 %) | 207.81 / 202.54 ps (+2.61 %) | 350.05 / 343.63 ps (+1.87 %) |

| variant | FO4 chain, rise | FO4 chain, fall | fan-out chain, rise | fan-out chain, fall |
|---|---|---|---|---|
| rc | 544.68 / 589.08 ps (-7.54 %) | 569.44 / 613.38 ps (-7.16 %) | 1166.49 / 1283.21 ps (-9.10 %) | 1247.81 / 1361.71 ps (-8.36 %) |
| c | 538.93 / 579.35 ps (-6.98 %) | 563.55 / 604.28 ps (-6.74 %) | 1159.40 / 1263.01 ps (-8.20 %) | 1240.36 / 1344.92 ps (-7.77 %) |
| plain | 435.47 / 470.52 ps (-7.45 %) | 455.68 / 490.58 ps (-7.11 %) | 983.36 / 1058.41 ps (-7.09 %) | 1053.59 / 1120.20 ps (-5.95 %) |

The first stage is fed by a straight ramp, as the tables were characterised. Its load is the
pins' timing capacitance, which holds 0.44 of their late charge, so it reads slow: out1 lies up
to 9.1 % late on a rising input, where the pins fall and take most of their charge late. From
out1 on, each stage is fed by a real edge. The pins' late charge gives that edge a slow second
half, which the table at the pins' capacitance shows only in part: ngspice measures 155.8 ps
from 80 to 20 % at `out1` (rc, rising input), where OpenSTA reads 151.6 ps. The next cell is
also slower on that tailed edge than on a ramp of the same slew. So every later stage reads
fast, and a chain of them reads early by up to 9.1 %. NLDM holds one capacitance a pin and edge
and one input edge shape, so it can't match a ramp-fed driver's delay and the tail of the edge
it makes at once. The share of 0.44 splits the two errors, and the margin to the bound is small
on both sides: 0.9 point on out1 and on the fan-out chain in rc.

## Intrinsic delay and drive distance (architecture section 4.7)

The chain testbench (`olra/decks/chain.sp`, filled by `olra/chain/deck.py`) places four identical
cells in a row. A straight ramp of 50 ps table slew drives cell 1, cells 2 and 3 are each loaded
by the next, and cell 4 loads cell 3. Cell 2 is the middle cell that is measured. Each side state
of each input pin has a chain of its own, with the side inputs tied to the rails, and all of
them run in one transient. For each pin and edge the slowest state is taken, as the Liberty
writes the slowest state at each point. The rise and the fall of a pin can come from different
states (mux2i_1's A0 and A1 do).

t_int(cell, pin, edge) is the middle cell's delay, from its input's 50 % crossing to its
output's. The input slew it saw (20 % to 80 %, over `slew_derate_from_library`) and its load
(the charge through a 0 V source at its output, over vdd) are written beside it. t_int(cell) is
the mean of rise and fall of the slowest pin.

The second point of each session gives t_ramp. The middle cell's input hangs on cell 1's output
through 1 mOhm and on a second source through 1 GOhm. For this point the two are swapped, and
the source drives each middle cell, with cells 3 and 4 still attached, by a straight ramp of the
20 % to 80 % time it saw on each edge. A measured ramp slew more than 1 % from the chain's is an
error. t_ramp is what a ramp-characterised table stands for at the chain's point, so each error
against t_int splits into two parts that add up:

| figure | definition |
|---|---|
| gated error | (Liberty − t_int) / t_int |
| table error | (Liberty − t_ramp) / t_int: the table's own error at the chain's slew and load |
| edge share | (t_ramp − t_int) / t_int: what the input edge's shape adds, which NLDM does not carry |

`build/report/intrinsic.csv` has a row for every side state and edge. Each row holds t_int,
t_ramp, the slew, the load, the three figures, the state's error against its own characterised
table at its point, and the state that the characterisation finds slowest there. The gated row
(`gated = yes`) is the state slowest in the chain, and `olra intrinsic` names each pin and edge
where that is not the characterisation's slowest.

### Drive, crossover and split-even lengths

For the drive distance, 100 equal pi sections of the layer's fitted r and c are placed between
the middle cell's output and cell 3's input. With no wire, each section is 1 mOhm and 0 F. t_w(L)
is the delay from the middle cell's output (50 %) to cell 3's input (50 %), as the mean of rise
and fall. L_d is the length at which t_w = t_int(cell). It is found by bisection on
[L_rc / 4, 4 L_rc], where L_rc = sqrt(t_int / (r c)) is Bosshart's rule as Matzke states it in
"Will Physical Scalability Sabotage Performance Gains?". The search stops when the bracket is
within 0.5 % of L, and more than 30 midpoints, no bracket, or a t_w that does not rise with L over
every evaluation is an error. One more point at L_d gives the stage delay there (middle input to
cell 3's input) and the wire's share of it.

The same session then searches three more lengths on the same chains. Each is bracketed by
doubling or halving from a closed form (at most 12 steps) and then bisected as L_d is:

| length | where | closed form it starts from |
|---|---|---|
| L_x | t_w equals the middle cell's own delay with that wire (input 50 % to output 50 %), both as the mean of rise and fall | r c L^2 / 2 = t_int + ln 2 R c L |
| L_slew | the far end's transition, the worse edge, reaches the Liberty's `default_max_transition` (1.5 ns) | ln 4 (R c L + r c L^2 / 2) = 1.5 ns |
| L_s | one stage of L is as slow as two of L / 2, delay(L) = 2 delay(L / 2), on each edge; the slower edge's is taken | 2 L_rc |

R is the cell's weakest drive from its own characterisation. For L_s the middle cell is fed by
the table's 50 ps ramp in place of cell 1, and a stage runs from that ramp to cell 3's input.
Each edge is searched on its own, and the worse edge is the one whose stage is slower at its own
L_s (`l_s_edge`, with both lengths in `l_s_rise_um` and `l_s_fall_um`). OpenROAD's Resizer
compares the larger of the two edges' delays at L with that at L / 2, which gives the same
length wherever one edge is the slower at both. Where the slower edge changes between L / 2 and
L, that ratio need not rise with L: for nand3_2 rc on met2 it fell from 0.9989 at 3128 um to
0.9986 at 3163 um (run REL-7), so no bisection could stand on it. The ratio of two transients
also carries about 3e-4 of step noise (runs LX-3 and REL-7), which matters where it is nearly
flat (a weak driver on a long low-r wire), so the L_s search stops at a midpoint whose ratio lies
within 1e-3 of 1 and tolerates a fall of up to 1e-3 between neighbours. The chain result keeps
the bracket it reached (`l_s_bracket_um`), and `drive.csv` its width (`l_s_bracket_pct`).
Every length of a search runs once, so a doubling step reuses its half. Beside them
`olra drive` writes L_cap = `max_capacitance` / c from OLRA's Liberty, and flags each of L_d,
L_x and L_s that lies past L_cap or L_slew (`l_d_past`, `l_x_past`, `l_s_past`). L_cap counts
the wire alone, where the older `past_max_capacitance` counts the wire and the next cell's pin.
The headline table, `build/report/split_even.csv`, holds the delivered rows whose L_s is not
flagged.

### Region and reach

`olra reach` reads the delivered rows of `drive.csv`. The drive region is a square of side L_d
holding L_d^2 times the density, whose default is 1e6 over nand2_1's area in the kit's tt
Liberty, times a utilisation of 0.5 (133,205 gates per mm^2). In one clock a signal crosses
n = floor(G x s) drive distances, where G is the gate delays per clock and s the wire's share
(25 and 0.5 by default, as in "Will Physical Scalability Sabotage Performance Gains?"), and G x
s is taken in exact decimals from the command line's text, so 100 x 0.29 gives 29. The reach is
n x L_d, and with `--die-side-mm` a share of the die side. A bad input (G not above 0, s outside
(0, 1], a die side or density not above 0, text for a number, or G x s below 1) ends with a
one-line error and writes nothing.

### Sessions

A bisection needs each result before the next length is chosen, so the session runs ngspice in
pipe mode (`ngspice -p`). The deck loads once, and each point's `alterparam`, `reset`, `tran`,
`.meas` and `destroy all` lines are sent to it and read back (`olra.core.spice.Session`). One
session runs per (cell, corner, variant). Where the cell has more chains than its slowest pin's,
the lengths then run in a second session on a deck of those chains alone, because every chain of a
deck is simulated at every point (mux2i_1 rc on met2 gave REL-5's L_d of 2223.9 um that way, run
LX-2). Windows are 4 weak-guess delays long, with at most 1/100 of one a step, and every point
fails if cell 3's input is not within 0.2 % of its rail at each window's end.

    olra intrinsic [--cell C ...] [--corner tt] [--variant rc c plain]    build/report/intrinsic.csv
    olra drive     [--cell C ...] [--layer L ...] [--corner tt] [--variant rc]
                                                                          build/report/drive.csv

### The intrinsic bench and its results

`signoff/cells.toml` and `signoff/plain.toml` run `python -m olra.bench intrinsic <variant>` at
`SIGNOFF_CORNER` (the release adds `--build build/release --set release`). The bench takes the
cells that the set builds and the pair delivers, fails unless the pair's Liberty holds exactly
those, fails on a chain result older than its netlist or characterisation, and prints two
figures:

| row | figure | bound |
|---|---|---|
| `intrinsic_self` | largest \|error\| of OLRA's own `cell_rise` or `cell_fall` against t_int, interpolated at the slew and load the middle cell saw, over every delivered cell, pin and edge | 5 % |
| `intrinsic_kit` | median \|error\| of the kit Liberty's tables of the corner at the same point (the timing group of the chain's sense), over both edges of each delivered cell's slowest pin | 10 % (a stretch row for plain) |

A cell whose Liberty misses `intrinsic_self` on any pin and edge is left out of the written
Liberty whole (`intrinsic_left_out` in `olra/delivered.toml`), because a Liberty with one arc
missing would leave OpenSTA no path through that pin. It stands on `signoff/pending` with its
figure and its split. NLDM tables are characterised with a straight ramp, and in the chain the
input edge is a real cell's output. For nand3_2 (c, pin C) a straight ramp of the chain's slew
gives 77.5 ps on the rise, the Liberty 79.1 ps and the chain 88.4 ps, so its -10.49 % is
+1.87 % table and -12.36 % edge (run CHAIN-4 of `reports/summary.md`, whose section on the
edge's share gives every cell, pin and edge).

`tests/cases/points.csv` lists points between grid points that a test measures again, both with
the characterisation's own session and in a deck that starts settled. c mux2i_1's S->Y
rise_transition at 0.1745 ns and 0.682 fF lies +5.11 % from the first and +3.73 % from the
second (tests/test_built.py on the build of run CHAIN-4; run HIST-1 gives the cause), and stands
in the cell's pending row.

Results at tt, run FAN-3 of `reports/summary.md`, the build whose Liberty is the committed
sample under `lib/`. The delivered cells are inv_1, clkbuf_4, buf_8 and and2_2 in each variant,
so `intrinsic_kit` is the median of 8 rows. nand3_2 and nor2_1 in rc are left out for the kit
median, and plain mux2i_1 for its midpoint miss at S. The release's three configurations (run
REL-9) give the same two figures.

| variant | intrinsic_self | intrinsic_kit | left out for intrinsic_self |
|---|---|---|---|
| rc | 3.70 % | 1.88 % | mux2i_1 (6.73 %) |
| c | 4.10 % | 4.29 % | nand3_2 (10.49 %), mux2i_1 (5.71 %), nor2_1 (5.38 %) |
| plain | 4.36 % | 26.17 % (stretch) | nand3_2 (10.08 %), nor2_1 (7.00 %) |

Drive distance in rc at tt, run CHAIN-3 (L in um; C(L_d) is the wire and the next cell's pin):

| cell | t_int | layer | L_rc | L_d | L_d / L_rc | wire share at L_d | C(L_d) / max_capacitance |
|---|---|---|---|---|---|---|---|
| inv_1 | 37.74 ps | li1 | 76 | 85 | 1.120 | 37.9 % | 0.05 |
| inv_1 | 37.74 ps | met1 | 706 | 962 | 1.361 | 7.6 % | 0.46 |
| inv_1 | 37.74 ps | met2 | 736 | 1002 | 1.361 | 7.9 % | 0.44 |
| inv_1 | 37.74 ps | met3 | 1677 | 2326 | 1.387 | 3.4 % | 1.11 (past) |
| inv_1 | 37.74 ps | met4 | 1782 | 2471 | 1.387 | 3.6 % | 1.05 (past) |
| inv_1 | 37.74 ps | met5 | 4870 | 6826 | 1.402 | 1.2 % | 3.32 (past) |
| buf_8 | 89.28 ps | li1 | 116 | 125 | 1.076 | 50.6 % | 0.00 |
| buf_8 | 89.28 ps | met1 | 1086 | 1451 | 1.336 | 38.2 % | 0.03 |
| buf_8 | 89.28 ps | met2 | 1132 | 1513 | 1.336 | 38.8 % | 0.03 |
| buf_8 | 89.28 ps | met3 | 2579 | 3502 | 1.358 | 25.4 % | 0.06 |
| buf_8 | 89.28 ps | met4 | 2740 | 3721 | 1.358 | 26.4 % | 0.06 |
| buf_8 | 89.28 ps | met5 | 7490 | 10416 | 1.391 | 11.6 % | 0.18 |

The release (runs REL-4 and REL-6) gives L_d of all eight cells on every layer in rc, c and plain;
the summary report holds its tables and `reports/drive_release.csv` its rows. In the rows above
(run CHAIN-3; buf_8's L_d is now built in the release only), L_d lies
1.08 to 1.40 times L_rc, because t_w at L_d is 0.51 to 0.56 r c L_d^2 on met1 to met5
and 0.80 to 0.86 r c L_d^2 on li1, not r c L_d^2. A distributed line alone gives 0.38 (step
response) to 0.5 (Elmore), and the next cell's pin C behind the wire's R adds to it, most on li1,
whose r is 84 times met1's. At L_d, inv_1's stage on met1 to met5 is set by the gate loaded by
the wire (the wire's share is 1 to 8 %), and on met3 to met5 the net's C is past inv_1's
`max_capacitance`.

inv_1 in rc at tt with the lengths beside L_d, run LX-3 (um; the L_s bracket is the one the search
stopped in):

| layer | L_d | L_x | L_s (rise / fall) | L_s bracket | L_cap | L_slew | flagged past L_cap or L_slew |
|---|---|---|---|---|---|---|---|
| li1 | 84.7 | 118 | 239 (239 / 177) | 2.0 % | 2067 | 539.8 | none |
| met1 | 961.5 | 7462 | 2560 (2560 / 2097) | 6.9 % | 2139 | 1566 | L_x, L_s |
| met2 | 1002.4 | 7464 | 2669 (2669 / 2186) | 6.9 % | 2325 | 1701 | L_x, L_s |
| met3 | 2325.7 | 42401 | 5868 (5868 / 4820) | 28.6 % | 2116 | 1591 | L_d, L_x, L_s |
| met4 | 2471.4 | 42404 | 6459 (6459 / 5122) | 6.9 % | 2389 | 1794 | L_d, L_x, L_s |
| met5 | 6825.9 | 364699 | 17044 (17044 / 14609) | 28.6 % | 2064 | 1560 | L_d, L_x, L_s |

For inv_1, L_x lies past L_d on every layer. On metal, L_x is where the wire's own resistance
reaches about 6.6 kOhm (r x L_x is 6.66 kOhm on met1 and 6.61 kOhm on met5, run LX-3), so it
follows r and hardly c. L_x can lie below L_d where a wire's r shields a strong driver from the
next cell's pin, so that the gate's delay with the wire drops below t_int: buf_8 on li1 in every
variant (rc 122.9 against 125.1 um, run REL-8), marked `l_x_below_l_d`. The release's rows of all
eight cells are in `reports/drive_release.csv`, `reports/reach_release.csv` and
`reports/split_even_release.csv` (run REL-8).

## Peers (architecture section 9)

OpenROAD's Resizer is the open flow's own answer to the split-even question.
`rsz::find_buffer_max_wire_length` gives the length at which a cell driving a wire into a copy
of itself is as slow as two copies each driving half of it, bisected to 1 %. It is
`repair_clock_nets`' default buffer length and the floor of `repair_design`'s RSZ-0065 warning.
`repair_design` itself splits signal nets only on slew, capacitance and fanout.

`olra resizer` (`sta/resizer.tcl`) runs it for inv_1, clkbuf_4 and buf_8 on every layer, one
`openroad` process a cell and way, each row written as it comes, because the command stops
`openroad` with signal 11 on a cell of more than one input (nand3_2, mux2i_1 and a22oi_1 are
run to record it). A crash of one of the three buffer-like cells fails the step.

| way | Liberty | wire r and c |
|---|---|---|
| `kit_layer` | the kit's tt | `set_wire_rc -layer` (techlef nom, the isolated wire) |
| `setrc` | the kit's tt | the flow's `platforms/sky130hd/setRC.tcl`, a wire among neighbours (met2 c 0.136 against OLRA's 0.078 fF/um isolated, `build/report/layers.csv` of run PEER-1) |
| `olra` | OLRA's, of the first delivered pair | OLRA's fit, given in the Liberty's units (kOhm/um and pF/um) |

The result moves with the Resizer's target slews. In a fresh session they are zero and every arc
is read at 0 ps, below the tables' first index. After `rsz::find_max_wire_length` they are the
averages over the library's buffers (132.9 and 83.7 ps with the kit's Liberty, run PEER-1, and
114.0 and 55.1 ps with OLRA's, where buf_8 is its only buffer, run REL-10). Both states are
reported. The chain step measures OLRA's L_s again at each pair of those slews (a 0 ps slew runs
as a 1 ps ramp), and `olra peers` sets each length beside it in `build/report/peers.csv`. A row is
flagged where the wire and pin C at the Resizer's length pass the driver's last table load
(`past_load`), and where OLRA's L_s lies past L_cap or L_slew. Only rows with neither flag are a
headline.

With OLRA's Liberty and fitted r and c, the Resizer lands within 1 % of OLRA's ngspice L_s on
metal after `rsz::find_max_wire_length`, where its tables are read inside their slew range. In
a fresh session buf_8 on met1 and met2 comes out 12.9 % short, where the Resizer extrapolates
its tables to 0 ps. Headline rows, in um, with OLRA's rc L_s and its search bracket (run
REL-10, `reports/peers_release.csv`):

| cell | layer | Resizer fresh | OLRA L_s at 1 ps (bracket) | error | Resizer after | OLRA L_s at its target slews (bracket) | error |
|---|---|---|---|---|---|---|---|
| inv_1 | li1 | 196 | 194 (15.4 %) | +1.0 % | 240 | 242 (3.1 %) | -0.9 % |
| clkbuf_4 | li1 | 319 | 314 (3.4 %) | +1.5 % | 345 | 334 (0.8 %) | +3.1 % |
| clkbuf_4 | met1 | 3,167 | 3,175 (1.7 %) | -0.3 % | 3,707 | 3,709 (1.4 %) | -0.1 % |
| clkbuf_4 | met2 | 3,290 | 3,292 (1.7 %) | -0.1 % | 3,854 | 3,845 (1.4 %) | +0.2 % |
| buf_8 | li1 | 280 | 268 (6.9 %) | +4.2 % | 308 | 300 (0.8 %) | +2.7 % |
| buf_8 | met1 | 2,482 | 2,850 (0.7 %) | -12.9 % | 3,022 | 3,031 (2.8 %) | -0.3 % |
| buf_8 | met2 | 2,580 | 2,961 (3.4 %) | -12.9 % | 3,145 | 3,149 (0.8 %) | -0.1 % |
| buf_8 | met3 | 6,267 | 6,299 (1.7 %) | -0.5 % | 7,772 | 7,778 (2.8 %) | -0.1 % |
| buf_8 | met4 | 6,687 | 6,655 (1.7 %) | +0.5 % | 8,262 | 8,276 (1.4 %) | -0.2 % |

The rows left out have the Resizer reading past the driver's last table load or OLRA's L_s past
L_cap or L_slew (54 of the 108 rows that ran; inv_1 on metal, clkbuf_4 on met3 to met5 and
buf_8 on met5). The kit's Liberty with techlef r and c gives the same lengths within 2 % for
clkbuf_4 and buf_8 after `rsz::find_max_wire_length` on metal, and setRC.tcl's wires come out 17
to 38 % shorter, because their c is that of a wire among neighbours (run PEER-1).

CharLib, the second peer, does not run here as published. Its `pip` package imports PySpice but
does not declare it, and with PyPI's PySpice it stops after its transients, because it reads
each measurement back by name, which only its authors' PySpice fork returns (run CHARLIB-1). The
cause stands on `signoff/pending` as `olra:peers`.

## Mapping with Yosys

`tests/test_yosys_map.py` maps a small combinational design (`tests/cases/yosys/olra_map.v`) with
`yosys` (`read_verilog`, `synth`, `abc -liberty` with ABC's standard mapper, `stat -liberty`) to
each written library, checks that the netlist uses only that library's cells and that the area is
not zero, and times it in OpenSTA (`read_liberty`, `read_verilog`, `link_design`, `report_checks`)
with no warning. The kit's tt Liberty maps the same design as a control of the script. ABC's
mapper needs three cell classes and a 2-input AND, NAND, OR or NOR gate: nor2_1 and and2_2 are
OLRA's two-input gates (architecture section 1). nor2_1 is left out of every Liberty (the kit
median in rc, `intrinsic_self` in c and plain), so and2_2 is the gate; each written Liberty maps
the design to 9 and2_2 and 11 inv_1, and OpenSTA times it with no warning (run MAP-1 of
`reports/summary.md`). The test also fails on a copy of the rc Liberty without a two-input gate
("Library with only 2 cell classes cannot be used."), on a copy where and2_2's B pin has no
timing group (ABC's assertion that a gate's delay is positive), and on a netlist mapped with the
kit's cells. A cell with a left-out arc therefore leaves the Liberty whole: with plain mux2i_1
held without its S->Y arc, ABC stopped on that assertion (run ABC-1). OpenSTA also times a
structural netlist of each library's own cells (`tests/cases/yosys/`).

## The report

`olra report` reads signoff's reports as well as the build, so `make test` runs it after the
signoff configurations. It writes `build/report/report.md` with the answer first (L_d, L_x, L_s
and the reach of each delivered pair), then one histogram a kind of error (`hist_*.png`, each
with its bound drawn at both signs and its point count in the title), the layer table, the
peers, and what the build did not run, with the project's own rows of `signoff/pending`.

| histogram | errors | bound drawn |
|---|---|---|
| `liberty_midpoints` | Liberty against ngspice at the committed sample's midpoints (`olra midpoints`), as a share of the tolerance max(5 %, 2 ps) | 1 |
| `liberty_signoff_<configuration>` | Liberty against ngspice at signoff's arc points (its `report.json`), a delay against the slowest state, a slew against the states' span, as a share of the same tolerance | 1 |
| `kit_tables_<configuration>` | Liberty against the kit's tt tables, every entry signoff's reference check read | 10 % (25 % plain), a bound on the median |
| `wires_<model>_<delay or slew>` | each reduced model against the 100-segment wire at its judged lengths, six layers | 3 % (pi3 delay), else 5 % |
| `intrinsic_self`, `intrinsic_kit` | intrinsic delay of the delivered cells against OLRA's and the kit's Liberty | 5 %, and 10 % on the median |
| `path_stages_<delay or slew>` | the path pin by pin, OpenSTA against ngspice | 10 %, the whole path's bound |

The axis runs to four bounds either side, and the title counts the points past it.

## CI's sample and the release

CI can't build all eight cells in every variant inside its budget, so it builds a fixed sample and
`make release` builds the whole set:

| | CI (`make test`) | release (`make release`) |
|---|---|---|
| cells | the `ci` set of `olra/sample.toml` | the cells of both sets |
| build folder | `build/` | `build/release/` (`olra --build build/release ...`) |
| configurations | `signoff/cells.toml`, `signoff/plain.toml` | the same names under `signoff/release/`, with the same locked limits |
| committed Liberty samples | `lib/<variant>/olra_tt.lib` | `lib/release/<variant>/olra_tt.lib` (`make release-samples`) |

`olra/sample.toml` lists the parts that CI builds, each with its cost measured on 2 cores and the
run of `reports/summary.md` that measured it. `tests/test_sample.py` projects `.ci/run` from it
and fails above 45 minutes. A characterisation or chain session counts its transients times the
CPU seconds of one transient. Each kind of session is a step whose sessions share 2 workers, so a
step takes its CPU over 2, or its longest session where that is more, and adds its measured
overrun: the step's wall time less that projection in a named run, because its last sessions run
alone (characterise 83 s in CI-21, the chain step 6 s in CI-23). The other parts count their
2-core wall time. pytest runs in two workers (`-n 2 --dist worksteal`, 260 s in CI-23 against 411
s in one worker in CI-21), and the wire faults take 143 s (CI-23) because `pi_c_far` rebuilds
met2's sessions only. Jobs start heaviest first by the list's costs, and `make signoff` runs the
four configurations two at a time. With inv_1's four lengths on six layers (316 transients, run
LX-3, and 570 with L_s at the Resizer's slews, run LX-4), the buffered path (`olra path`, the
rebuilds of its two planted faults and its tests, 84 s in run PATH-1), and the Resizer, the peer
report and `olra report` (21 s in run PEER-1) the list projects 43.89 minutes. The
characterisation's figures stay CI-21's, because CI-23's shared the machine with other runs. When
a new part would pass 45 minutes, a passing part moves to the release set with its measured cost
as the reason; a part whose cell is left out stays in CI, because its pending row must stay
measured. The sample is tt in rc, c and plain for inv_1, nand3_2, clkbuf_4, buf_8, mux2i_1, nor2_1
and and2_2, with a chain session for each (t_int and t_ramp) and L_d, L_x, L_s and L_slew of inv_1
on all six layers in rc. buf_8's L_d moved to the release when nor2_1 and and2_2 joined (200.7 s
of ngspice CPU, run CHAIN-4). a22oi_1 is built in the release only, and the release runs the four
lengths for every cell and delivered pair. The release configurations are named
`cells-release-<variant>` and `plain-release`, so a pending row written for CI never covers a
release run. Note that a row keyed by the file's name alone (`cells:` or `plain:`) covers both.

## Jobs (architecture section 10)

Jobs run on min(nproc, free memory / 2 GB) workers (`OLRA_WORKERS` caps it), one run folder each
under `build/run/`, one thread a ngspice run. Each job prints one line to stderr as it ends, with
the count done out of the count planned and its seconds. For a characterisation the line names
the cell, variant, corner and points (this line is from run CI-14 of `reports/summary.md`):

    [4/15] char-rc-tt-nand3_2: nand3_2 rc tt, 193 points (193 transients) in 115.1 s
