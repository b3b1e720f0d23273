# OLRA: Open Layer Reach Analyser

OLRA is a Python kit for sky130 maintainers. It answers one question: how far can a
`sky130_fd_sc_hd` cell drive a wire on each metal layer before the wire, not the gate, sets the
delay? It extracts cells and test routes with Magic, characterises the cells in ngspice into
Liberty (NLDM), fits each metal layer's r and c from the routes, reduces wires to Elmore, single-pi
and 3-segment-pi SPEF for OpenSTA, and checks every model against fresh ngspice runs and against
the kit's own tables.

Every number comes from OLRA's own ngspice runs on its own Magic extractions. No table is copied
from a shipped library; a failed run is an error, never a default value.

## The answer

Three lengths answer the question for a cell on a layer. Each is measured in ngspice on a chain
of identical cells, with the layer's fitted wire after the middle cell.

| length | the wire length at which |
|---|---|
| L_d (drive distance) | the wire's own delay equals the cell's intrinsic delay |
| L_x (crossover) | the wire's own delay equals the cell's delay with that wire attached |
| L_s (split-even) | one stage of the wire is as slow as two stages of half of it, from a 50 ps input ramp (OpenROAD's buffer wire length) |

The delivered pair rc at tt, run REL-8, as L_d / L_x / L_s in um. A star marks a length past
L_cap (the wire alone reaches the cell's `max_capacitance`) or L_slew (the far end's transition
reaches 1.5 ns). OpenROAD's `repair_design` splits such a net on capacitance and slew first.

| cell | li1 | met1 | met2 | met3 | met4 | met5 |
|---|---|---|---|---|---|---|
| inv_1 | 85 / 118 / 239 | 962 / 7,462* / 2,560* | 1,002 / 7,464* / 2,669* | 2,326* / 42,401* / 5,868* | 2,471* / 42,404* / 6,459* | 6,826* / 364,699* / 17,044* |
| clkbuf_4 | 182 / 190 / 341 | 1,690 / 2,928 / 3,416 | 1,762 / 2,986 / 3,541 | 4,089 / 13,304* / 8,430* | 4,333 / 13,448* / 8,958* | 11,968* / 108,479* / 25,547* |
| buf_8 | 125 / 123 / 296 | 1,451 / 1,886 / 2,733 | 1,513 / 1,944 / 3,212 | 3,502 / 6,830 / 7,011 | 3,721 / 6,970 / 7,408 | 10,416 / 48,005* / 21,065* |
| and2_2 | 211 / 230 / 408 | 1,949 / 4,481* / 3,830* | 2,032 / 4,534* / 3,993* | 4,675* / 22,115* / 9,197* | 4,968* / 22,237* / 9,773* | 13,686* / 184,684* / 26,710* |

L_x lies past L_d everywhere except buf_8 on li1, where li1's r shields the driver from the next
pin. At the defaults (25 gate delays a clock, half of them in wires, so 12 drive distances) the
reach in rc is 1.02 mm (inv_1) to 2.54 mm (and2_2) on li1 and 12.0 mm (inv_1) to 24.4 mm
(and2_2) on met2 (run REL-8).

L_d of the c and plain pairs at tt in um (run REL-4, and2_2 run REL-6). Their L_x and L_s are in
`reports/drive_release.csv` (run REL-8).

| pair | cell | li1 | met1 | met2 | met3 | met4 | met5 |
|---|---|---|---|---|---|---|---|
| c | inv_1 | 83 | 951 | 991 | 2299 | 2443 | 6748 |
| c | clkbuf_4 | 181 | 1673 | 1744 | 4036 | 4289 | 11814 |
| c | buf_8 | 122 | 1429 | 1489 | 3438 | 3653 | 10171 |
| c | and2_2 | 211 | 1935 | 2018 | 4643 | 4921 | 13556 |
| plain | inv_1 | 70 | 805 | 837 | 1948 | 2070 | 5718 |
| plain | clkbuf_4 | 156 | 1447 | 1509 | 3490 | 3699 | 10217 |
| plain | buf_8 | 108 | 1267 | 1317 | 3057 | 3240 | 9044 |
| plain | and2_2 | 181 | 1662 | 1733 | 3988 | 4238 | 11644 |

## What each Liberty holds

Every Liberty that OLRA writes at tt, in rc, c and plain, holds inv_1, clkbuf_4, buf_8 and
and2_2. That is true of CI's (`build/lib/<variant>/olra_tt.lib`, committed as
`lib/<variant>/olra_tt.lib`) and of the release's (`build/release/lib/`, committed as
`lib/release/<variant>/olra_tt.lib`). The corners ss and ff are not characterised yet.

CI also builds nand3_2, mux2i_1 and nor2_1, and the release adds a22oi_1. Each of them misses a
bound in every variant, as the table shows, and is left out of that Liberty whole, because a pin without a timing group gives
OpenSTA no path and ABC a zero delay. A left-out cell is still built and measured on every run,
is written under `build/lib/<variant>/left_out/` for study, and stands on `signoff/pending` with
its figure. `olra/delivered.toml` names them.

| cell | variant | misses (bound) | figure | worst row (table error, edge share) | CI run | release run |
|---|---|---|---|---|---|---|
| nand3_2 | rc | kit median (10 %) | 10.888 % | falls slowed by the licon contacts of its pull-down stack | RCLASS-1 | REL-1 |
| nand3_2 | c | intrinsic_self (5 %) | 10.49 % | C rise, +1.87 % and -12.36 % | CHAIN-4 | REL-5 |
| nand3_2 | plain | intrinsic_self (5 %) | 10.08 % | C rise, +2.25 % and -12.33 % | CHAIN-4 | REL-5 |
| mux2i_1 | rc | intrinsic_self (5 %) | 6.73 % | A0 rise, +3.53 % and -10.26 % | CHAIN-4 | REL-5 |
| mux2i_1 | c | intrinsic_self (5 %) | 5.71 % | A0 rise, +3.31 % and -9.02 % | CHAIN-4 | REL-5 |
| mux2i_1 | plain | S->Y midpoint (5 % or 2 ps) | +20.20 % | fall_transition at 1.394 ns and 47.1 fF after 3 rounds | REF-3 | REF-3 |
| nor2_1 | rc | kit median (10 %) | 10.081 % | also misses intrinsic_self, B rise +5.19 % | TWO-1 | REL-6 |
| nor2_1 | c | intrinsic_self (5 %) | 5.38 % | B rise, +6.60 % and -1.22 % | TWO-1 | REL-6 |
| nor2_1 | plain | intrinsic_self (5 %) | 7.00 % | B rise, +8.25 % and -1.25 % | TWO-1 | REL-6 |
| a22oi_1 | rc | intrinsic_self (5 %) | 5.98 % | B2 fall, +3.49 % and +2.49 % | release only | REL-5 |
| a22oi_1 | c | intrinsic_self (5 %) | 6.12 % | B2 fall, +3.65 % and +2.48 % | release only | REL-5 |
| a22oi_1 | plain | intrinsic_self (5 %) | 9.45 % | B2 fall, +6.12 % and +3.34 % | release only | REL-5 |

The kit median is the median error of the cell's delays and slews against the kit's tables of
the corner. `intrinsic_self` is the largest error of the cell's own Liberty against its delay in
the chain, split into the table's error at the chain's point and the share that the input edge's
shape adds, which NLDM does not carry.

## Set-up: two commands

    make run     # a venv in .venv, then `olra all`: the default cells at tt into build/
    make test    # the flow's build, pytest, the signoff configurations, then olra report

Both need the machine's tools: `ngspice`, `magic`, `sta` (OpenSTA), `openroad` (the Resizer
peer), `yosys`, `signoff`, `python3`, `patch`, the sky130A kit under `$PDK_ROOT`, and OpenROAD's
flow scripts under `$FLOW_HOME` (the sky130hd `setRC.tcl`, shown beside the layer fit and read by
the Resizer peer). `.ci/run` checks each, prints `signoff/pending`, and runs `make test`.
`make release` builds every cell into `build/release/` and judges it with the configurations of
`signoff/release/`.

## Sign-off

The project's sign-off is the machine's `signoff` command, a tool the project needs. OLRA does not
write, wrap or test the checks it makes. `make test` runs:

    signoff run signoff/cells.toml -D variant=rc   # Liberty of Magic RC extractions
    signoff run signoff/cells.toml -D variant=c    # Liberty of Magic C-only extractions
    signoff run signoff/plain.toml                 # the same method on the kit's plain netlists
    signoff run signoff/wires.toml                 # layer r and c against the kit; wire models; the paths; faults

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item stands
on `signoff/pending`, the one list of unmet figures and unbuilt parts. No release is made while
it holds a row.

## Layout

    olra/cli.py       the olra command, one subcommand a step, and olra all
    olra/report.py    build/report/report.md and its histograms
    olra/bench.py     the commands that signoff runs
    olra/sample.py    CI's sample and its cost projection
    olra/core/        the kit's paths and cell names, the Corner value, techlef and Magic tech
                      values, the kit Liberty's header and Liberty syntax, ngspice sessions and
                      run folders, Magic runs, jobs, thresholds and .meas parsing, files
    olra/cells/       cell extraction, characterisation, grid refinement and digests, NLDM
                      tables, the Liberty reader and writer, the kit comparison, the delivered
                      list, the R-class study
    olra/wires/       routes, route extraction, layer fit, RC trees, reduced models, SPEF, model
                      scope, the wire check, the step-delay invariant, the seeds' arithmetic
    olra/chain/       the chain session and its searches, intrinsic delay, drive, crossover and
                      split-even lengths, region and reach
    olra/timing/      the buffered met2 path and the fan-out path in OpenSTA against ngspice,
                      the Resizer peer
    olra/decks/       ngspice deck templates
    olra/magic/       Magic script templates
    olra/*.toml       the committed lists: sample.toml (CI's sample and its costs),
                      delivered.toml, wires_scope.toml, grids.toml (written by olra refine)
    sta/              OpenSTA and OpenROAD Tcl with their Verilog (the two-cell stage, the
                      buffered path, the fan-out path and its two chains, the Resizer peer)
    signoff/          signoff configurations, the locked limits files, and pending
    signoff/release/  the release's configurations (every cell, paths under build/release/)
    lib/              small committed Liberty samples (generated; the header names the command),
                      lib/release/ those of the release
    tests/            pytest (a skipped test fails); tests/cases holds OLRA's own test inputs
                      (the routes among them), tests/faults the planted faults of
                      signoff/wires.toml
    doc/              method.md (how each figure is made), design_review.rst (every review
                      case, its severity, fix and covering test or run)
    reports/          summary.md (the runs that the documents cite) and short committed
                      reports (wires_greatest.csv, rclass_*.csv, and the release's
                      drive_release.csv, reach_release.csv, split_even_release.csv,
                      peers_release.csv)

## Reading on

- `doc/method.md` gives the method one step a section, from extraction to the report, CI's
  sample and the jobs, each figure with its run.
- `reports/summary.md` gives each cited run (its command, commit and time) and the figures it
  made.
- `doc/design_review.rst` is the project's review table.
- `build/report/report.md`, written by `make test`, holds the answer of the build at hand with
  its error histograms and what it did not run.
