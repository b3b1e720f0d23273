"""The `olra` command: one subcommand a step, and `olra all`.

    olra extract      [--cell C ...] [--variant rc c]        Magic: build/extract/<variant>/
    olra characterise [--cell C ...] [--corner tt] [--variant rc c plain]
                                                             ngspice: build/char/<variant>/<corner>/
    olra refine       [--cell C ...] [--corner tt] [--variant rc c plain]
                                                             ngspice: olra/grids.toml (committed)
    olra liberty      [--corner tt] [--variant rc c plain]   build/lib/<variant>/olra_<corner>.lib
    olra compare      [--corner tt] [--variant rc c plain]   build/report/kit_median.csv
    olra midpoints    the fixed sample's midpoints measured and judged (build/report/midpoints_*.csv)
    olra routes       [--check]                              tests/cases/<layer>_<length>um.gds
    olra extract --routes [--layer L ...]                    Magic: build/extract/routes/
    olra layers                                              build/report/layers.csv
    olra reduce                                              build/reduce/, build/spef/<model>/
    olra wires        [--study] [--corner tt] [--layer L ...]
                                                             build/report/wires.csv: with
                      --layer, the sessions and the report of those layers only
    olra path                                                build/report/path.csv: the buffered
                      met2 path in OpenSTA (each model's SPEF, OLRA's and the kit's Liberty)
                      against ngspice, and each SDF written read back (architecture 4.8)
    olra fanout                                              build/report/fanout.csv: inv_1
                      into five buf_8 A pins and an inv_1 A pin, six FO4 inv_1 stages, and four
                      inv_1 stages each into five buf_8, all with no wire, OpenSTA with each
                      delivered tt Liberty against ngspice on that variant's netlists
    olra rclass       [--cell nand3_2]                       build/report/rclass_<cell>.csv: each class
                      of extracted R shorted in turn, cell_fall at tt on the rc grids
    olra intrinsic    [--cell C ...] [--corner tt] [--variant rc c plain]
                                                             ngspice chains: build/report/intrinsic.csv
    olra drive        [--cell C ...] [--layer L ...] [--corner tt] [--variant rc]
                                                             t_int, L_d, L_x, L_s and L_slew:
                                                             build/report/drive.csv
    olra reach        [--gates-per-clock 25] [--wire-share 0.5] [--die-side-mm D] [--density N]
                                                             build/report/reach.csv
    olra resizer                                             build/report/resizer.csv: the
                      Resizer's buffer wire length of inv_1, clkbuf_4 and buf_8 three ways,
                      fresh and after rsz::find_max_wire_length, one openroad run a cell and way
    olra peers                                               build/report/peers.csv: each length
                      beside OLRA's L_s at the Resizer's input slews (olra drive after
                      olra resizer runs them)
    olra report       [--set ci|release]                     build/report/report.md and its
                      histograms (hist_*.png), from the build and its signoff reports
    olra all          the cell steps on the default cells at tt on the committed grids (not
                      refine), the midpoint sample, then routes, layers, the
                      wire-check drivers (rc), reduce, wires, the path, the fan-out path and the
                      Resizer, then the
                      chain sessions of olra/sample.toml (t_int on every delivered pair, L_d,
                      L_x, L_s and L_slew where it names layers, and L_s at the Resizer's input
                      slews), then reach with its defaults and the peer report

Each step reads what the step before wrote under build/ and fails if it is missing.
`olra --build DIR STEP ...` reads and writes under DIR in place of build/ (the release uses
build/release).
"""
from __future__ import annotations

import argparse
import json
import sys
import tempfile
import time
from pathlib import Path

from . import report, sample
from .cells import characterise, compare, delivered, extract, rclass, refine, tables
from .chain import drive, intrinsic, reach, results, session
from .core import jobs, kit
from .core.corner import Corner, resolve
from .core.errors import OlraError
from .core.files import csv_text, write_atomic
from .timing import fanout, path, path_design, peers
from .wires import check, layers, route_extract, routes, spef, stage, step, study


def _argv(args) -> list[str]:
    """The options of a step as a command line, for the header of what it writes."""
    out = []
    for c in args.cell or []:
        out += ["--cell", c]
    out += ["--variant", *args.variant] if getattr(args, "variant", None) else []
    out += ["--corner", *(c.name for c in args.corner)] if getattr(args, "corner", None) else []
    return out


def _cells(args) -> list[str]:
    return [kit.short_name(c) for c in (args.cell or sample.cells("ci"))]


def cmd_extract(args) -> None:
    if args.routes:
        table = [r for r in routes.read_table(routes.CASES)
                 if not args.layer or r.layer in args.layer]
        if not table:
            raise OlraError(f"no route on layers {' '.join(args.layer)}")
        todo = [jobs.Job(f"extract-route-{r.name}", route_extract.extract_route,
                         (r, args.build, routes.CASES))
                for r in table]
    else:
        todo = [jobs.Job(f"extract-{v}-{c}", extract.extract_cell, (c, v, args.build))
                for v in args.variant for c in _cells(args)]
    for name, path in jobs.run(todo).items():
        print(f"{name}: {path}")


def _per_cell(args, step: str, call, describe=None) -> dict:
    """One job a (variant, corner, cell): call(cell, variant, corner, run folder) gives the
    function and its arguments."""
    todo = []
    for v in args.variant:
        for corner in args.corner:
            for c in _cells(args):
                name = f"{step}-{v}-{corner.name}-{c}"
                weight = sample.cost_s("session", kit.short_name(c), v, corner.name) \
                    if step == "char" else 0.0
                todo.append(jobs.Job(name, *call(c, v, corner, args.build / "run" / name),
                                     weight=weight))
    return jobs.run(todo, describe=describe)


def cmd_characterise(args) -> None:
    done = _per_cell(args, "char", lambda c, v, corner, run:
                     (characterise.characterise, (c, corner, v, args.build, run)),
                     describe=characterise.progress)
    for name, path in done.items():
        print(f"{name}: {path}")
    _cost_report(args.build)


def _cost_report(build: Path) -> None:
    """build/report/cost.csv: transients and ngspice CPU of every characterisation on disk."""
    rows = []
    for path in sorted((build / "char").glob("*/*/*.json")):
        data = json.loads(path.read_text())
        rows.append({"variant": data["variant"], "corner": data["corner"],
                     "cell": kit.short_name(data["cell"]), **data["cost"]})
    write_atomic(build / "report" / "cost.csv", csv_text(
        rows, "olra characterise: transients, ngspice CPU s and wall s a session"), "cost report")


def cmd_refine(args) -> None:
    done = _per_cell(args, "refine", lambda c, v, corner, run:
                     (refine.refine_cell, (c, v, corner, args.build, run)))
    print(refine.write_grids(list(done.values()), " ".join(["olra refine", *_argv(args)]),
                             build=args.build))
    print((args.build / "report" / "refine.csv").read_text(), end="")


def cmd_midpoints(args) -> None:
    build = args.build
    for c, v, corner_name in refine.SAMPLE:
        corner = resolve(corner_name)
        pins = [arc["pin"] for arc in characterise.plan(c, corner)["arcs"]]
        todo = [jobs.Job(f"midpoints-{v}-{corner.name}-{c}-{pin}", refine.measure_midpoints,
                         (c, v, corner, build,
                          build / "run" / f"midpoints-{v}-{corner.name}-{c}-{pin}",
                          pin)) for pin in pins]
        done = list(jobs.run(todo).values())
        rows = [row for got in done for row in got["rows"]]
        path = refine.write_midpoints(rows, c, v, corner.name, build)
        print(f"{path}: {len(rows)} midpoints of {c} {v} {corner} hold 5 % or 2 ps "
              f"({sum(g['cost']['transients'] for g in done)} transients, "
              f"{sum(g['cost']['cpu_s'] for g in done):.0f} s ngspice CPU)")


def cmd_liberty(args) -> None:
    for v in args.variant:
        for corner in args.corner:
            for path in tables.write_liberty(v, corner, _cells(args), args.build,
                                             " ".join(["liberty", *_argv(args)])):
                print(path)


def cmd_compare(args) -> None:
    path = compare.write_kit_median(args.variant, args.corner, _cells(args), args.build)
    print(path.read_text(), end="")


def cmd_routes(args) -> None:
    if not args.check:
        for path in routes.write_routes(routes.CASES):
            print(path)
        return
    with tempfile.TemporaryDirectory() as folder:
        fresh = routes.write_routes(Path(folder))
        stale = [p.name for p in fresh
                 if not (routes.CASES / p.name).is_file()
                 or (routes.CASES / p.name).read_bytes() != p.read_bytes()]
    stale += [p.name for p in routes.stale_files(routes.CASES, routes.read_table(routes.CASES))]
    if stale:
        raise OlraError(f"{len(stale)} route files differ from the generator: {' '.join(stale)}")
    print(f"{len(fresh)} route files equal the generator's")


def cmd_layers(args) -> None:
    print(layers.write_layers(args.build).read_text(), end="")


def cmd_reduce(args) -> None:
    print(spef.write_all(args.build))


def cmd_wires(args) -> None:
    for corner in args.corner:
        kind = "wires_study" if args.study else "wires"
        if args.study and args.layer:
            raise OlraError("--layer is for the check: the study and its greatest lengths take "
                            "every layer")
        layers = tuple(dict.fromkeys(args.layer or kit.LAYERS))
        todo = check.jobs(kind, args.build, corner, layers=layers)
        if not args.study:
            check.clear_report(args.build)
            # the step-delay invariant shares the pool with the sessions
            todo.append(jobs.Job("step-delay", step.step_check, (args.build,),
                                 weight=check.SESSION_SECONDS["step-delay"]))
        done = jobs.run(todo)
        if args.study:
            print(study.write_study(args.build))
            print(study.write_greatest(args.build))
            continue
        print(check.write_report(args.build, layers=layers))
        print(done["step-delay"])


def cmd_path(args) -> None:
    print(path.run(args.build, resolve(path_design.CORNER)))
    print((args.build / "report" / path.REPORT).read_text(), end="")


def cmd_fanout(args) -> None:
    print((fanout.run(args.build, resolve(fanout.CORNER))).read_text(), end="")


def cmd_resizer(args) -> None:
    print(peers.run_resizer(args.build, resolve(peers.CORNER)))


def cmd_peers(args) -> None:
    """Each of the Resizer's lengths beside OLRA's L_s at its input slews."""
    print(peers.write_report(args.build, resolve(peers.CORNER)))


def cmd_report(args) -> None:
    print(report.write(args.build, args.set))


def cmd_rclass(args) -> None:
    for cell in args.cell or ["nand3_2"]:
        print(rclass.run(cell, resolve(rclass.CORNER), args.build).read_text(), end="")


def _l_s_slews(build: Path, variant: str, corner: Corner, cell: str, layer_list) -> tuple:
    """The Resizer's input slews for a cell with lengths on the first delivered pair at tt,
    where olra peers has run in this build."""
    if not layer_list or kit.short_name(cell) not in peers.CELLS \
            or (variant, corner.name) != (peers.olra_variant(), peers.CORNER) \
            or not (build / "report" / peers.RESIZER).is_file():
        return ()
    return peers.slews_for(build, cell)


def _chains(build: Path, todo: list[tuple[str, Corner, str, tuple]]) -> None:
    """Chain sessions, one job a (variant, corner, cell, layers)."""
    runs = []
    for variant, corner, cell, layer_list in todo:
        name = f"chain-{variant}-{corner.name}-{cell}"
        slews = _l_s_slews(build, variant, corner, cell, layer_list)
        runs.append(jobs.Job(name, session.run, (cell, corner, variant, build,
                                               build / "run" / name, tuple(layer_list), slews),
                             weight=sample.cost_s("chain", kit.short_name(cell), variant,
                                                  corner.name)))
    jobs.run(runs, describe=results.progress)


def _reports(build: Path) -> None:
    """Both reports from every chain result on disk, so that no step leaves the other's stale."""
    print(intrinsic.write_from_disk(build))
    found = [r for v, c, cell in intrinsic.on_disk(build)
             for r in intrinsic.rows(build, v, c, [cell])]
    for line in intrinsic.summary(found):
        print(line)
    path = drive.write_report(build)
    print(path if path else "no chain result holds a bisection: no drive report")


def cmd_intrinsic(args) -> None:
    """t_int of each cell, pin and edge; a result that held a bisection loses it."""
    todo = [(v, corner, c, ()) for v in args.variant for corner in args.corner
            for c in _cells(args)]
    _chains(args.build, todo)
    _reports(args.build)


def cmd_drive(args) -> None:
    """L_d of each cell (default: CI's bisection cells, olra/sample.toml) on each layer (default
    all six), for each variant (default: the first delivered pair's)."""
    layer_list = tuple(args.layer or kit.LAYERS)
    variants = args.variant or [delivered.pairs()[0][0]]
    cells = _cells(args) if args.cell else list(dict.fromkeys(
        p.cell for p in sample.chains("ci") if p.layers))
    todo = [(v, corner, c, layer_list) for v in variants for corner in args.corner
            for c in cells]
    _chains(args.build, todo)
    _reports(args.build)


def cmd_reach(args) -> None:
    print(reach.write_report(args.build, args.gates_per_clock, args.wire_share, args.die_side_mm,
                             args.density))


def cmd_chains_of_sample(args) -> None:
    """The CI sample's chain sessions (olra/sample.toml): t_int of each, L_d where it names
    layers; both reports."""
    parts = sample.chains("ci")
    if not parts:
        raise OlraError("olra/sample.toml names no chain session for CI")
    _chains(args.build, [(p.variant, resolve(p.corner), p.cell, p.layers) for p in parts])
    _reports(args.build)


def _timed(step: str, call, args) -> None:
    start = time.monotonic()
    call(args)
    print(f"olra all: {step} took {time.monotonic() - start:.0f} s", file=sys.stderr, flush=True)


def cmd_all(args) -> None:
    """The cell steps, the midpoint sample, then the route and wire steps; each step's wall time
    goes to stderr, for the CI cost list (olra/sample.toml)."""
    args.variant = ["rc", "c"]
    args.routes, args.layer = False, None
    _timed("extract", cmd_extract, args)
    extra = [c for c in stage.DRIVERS if c not in (kit.short_name(x) for x in args.cell or
                                                   sample.cells("ci"))]
    if extra:
        _timed("extract of the wire drivers", cmd_extract,
               argparse.Namespace(build=args.build, routes=False, layer=None, cell=extra,
                                  variant=["rc"]))
    args.variant = ["rc", "c", "plain"]
    _timed("characterise", cmd_characterise, args)
    _timed("liberty", cmd_liberty, args)
    _timed("compare", cmd_compare, args)
    _timed("midpoints", cmd_midpoints, args)
    args.routes = True
    _timed("extract --routes", cmd_extract, args)
    _timed("layers", cmd_layers, args)
    _timed("reduce", cmd_reduce, args)
    args.study, args.layer = False, None
    _timed("wires", cmd_wires, args)
    _timed("path", cmd_path, args)
    _timed("fanout", cmd_fanout, args)
    # the chain step takes the Resizer's input slews for L_s, so the Resizer runs first
    _timed("resizer", cmd_resizer, args)
    _timed("intrinsic and drive", cmd_chains_of_sample, args)
    _timed("peers", cmd_peers, args)
    args.gates_per_clock, args.wire_share = reach.GATES_PER_CLOCK, reach.WIRE_SHARE
    args.die_side_mm = args.density = None
    _timed("reach", cmd_reach, args)


def parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="olra", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--build", type=Path, default=Path("build"), metavar="DIR",
                    help="folder that the steps read and write (default build)")
    sub = ap.add_subparsers(dest="step", required=True)
    steps = {"extract": cmd_extract, "characterise": cmd_characterise, "liberty": cmd_liberty,
             "compare": cmd_compare, "refine": cmd_refine, "midpoints": cmd_midpoints,
             "routes": cmd_routes, "layers": cmd_layers,
             "reduce": cmd_reduce, "wires": cmd_wires, "path": cmd_path, "fanout": cmd_fanout,
             "rclass": cmd_rclass,
             "intrinsic": cmd_intrinsic, "drive": cmd_drive, "reach": cmd_reach, "resizer": cmd_resizer, "peers": cmd_peers,
             "report": cmd_report,
             "all": cmd_all}
    for name, func in steps.items():
        p = sub.add_parser(name)
        p.set_defaults(func=func)
        if name == "wires":
            p.add_argument("--study", action="store_true",
                           help="pi1 and elmore against the fitted wire at 10 to 10240 um")
            p.add_argument("--corner", nargs="+", default=["tt"])
            p.add_argument("--layer", action="append", choices=kit.LAYERS,
                           help="run this layer's sessions only (repeatable; default all six)")
            continue
        if name == "reach":
            # numbers stay text here, so that olra/chain/reach.py takes G x s in exact decimals
            p.add_argument("--gates-per-clock", default=reach.GATES_PER_CLOCK, metavar="G",
                           help=f"gate delays per clock (default {reach.GATES_PER_CLOCK})")
            p.add_argument("--wire-share", default=reach.WIRE_SHARE, metavar="S",
                           help="share of them spent in wires, above 0 and at most 1 "
                                f"(default {reach.WIRE_SHARE})")
            p.add_argument("--die-side-mm", metavar="D",
                           help="die side in mm, for the reach as a share of it")
            p.add_argument("--density", metavar="N",
                           help="gates per mm^2 (default: nand2_1 of the kit's tt Liberty at "
                                "utilisation 0.5)")
            continue
        if name == "report":
            p.add_argument("--set", choices=report.SETS, default="ci",
                           help="the build's set: ci (make test) or release (make release)")
            continue
        if name in ("routes", "layers", "reduce", "midpoints", "path", "fanout", "resizer", "peers"):
            if name == "routes":
                p.add_argument("--check", action="store_true",
                               help="compare tests/cases with the generator; write nothing")
            continue
        p.add_argument("--cell", action="append", help="short or full cell name (repeatable)")
        if name == "rclass":
            continue
        if name == "extract":
            p.add_argument("--routes", action="store_true",
                           help="the test routes of tests/cases/routes.csv, not the cells")
            p.add_argument("--layer", action="append", help="routes of this layer only (repeatable)")
        if name == "drive":
            p.add_argument("--layer", action="append", choices=kit.LAYERS,
                           help="a routing layer (repeatable; default all six)")
            p.set_defaults(layer=None)
        if name != "all":
            default = ["rc", "c"] if name == "extract" else ["rc", "c", "plain"]
            if name == "drive":
                default = None    # the first delivered pair's
            p.add_argument("--variant", nargs="+", default=default)
        if name not in ("extract",):
            p.add_argument("--corner", nargs="+", default=["tt"])
    return ap


def main(argv: list[str] | None = None) -> int:
    args = parser().parse_args(argv)
    try:
        if getattr(args, "corner", None):
            args.corner = [resolve(name) for name in args.corner]
        args.func(args)
    except OlraError as exc:
        print(f"olra {args.step}: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
