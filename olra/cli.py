"""The `olra` command: one subcommand a step, and `olra all`.

    olra extract      [--cell C ...] [--variant rc c]        Magic: build/extract/<variant>/
    olra characterise [--cell C ...] [--corner tt] [--variant rc c plain]
                                                             ngspice: build/char/<variant>/<corner>/
    olra liberty      [--corner tt] [--variant rc c plain]   build/lib/<variant>/olra_<corner>.lib
    olra compare      [--corner tt] [--variant rc c plain]   build/report/kit_median.csv
    olra all          the steps above on the default cells at tt

Each step reads what the step before wrote under build/ and fails if it is missing.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import kit
from .errors import OlraError

BUILD = Path("build")


def _argv(args) -> list[str]:
    """The options of a step as a command line, for the header of what it writes."""
    out = []
    for c in args.cell or []:
        out += ["--cell", c]
    out += ["--variant", *args.variant] if getattr(args, "variant", None) else []
    out += ["--corner", *args.corner] if getattr(args, "corner", None) else []
    return out


def _cells(args) -> list[str]:
    return [kit.short_name(c) for c in (args.cell or kit.DEFAULT_CELLS)]


def cmd_extract(args) -> None:
    from . import extract, jobs
    todo = [jobs.Job(f"extract-{v}-{c}", extract.extract_cell, (c, v, BUILD))
            for v in args.variant for c in _cells(args)]
    for name, path in jobs.run(todo).items():
        print(f"{name}: {path}")


def cmd_characterise(args) -> None:
    from . import characterise, jobs
    todo = []
    for v in args.variant:
        for corner in args.corner:
            for c in _cells(args):
                name = f"char-{v}-{corner}-{c}"
                todo.append(jobs.Job(name, characterise.characterise,
                                     (c, corner, v, BUILD, BUILD / "run" / name),
                                     {"refine": args.refine}))
    for name, path in jobs.run(todo).items():
        print(f"{name}: {path}")


def cmd_liberty(args) -> None:
    from . import tables
    for v in args.variant:
        for corner in args.corner:
            for path in tables.write_liberty(v, corner, _cells(args), BUILD,
                                             " ".join(["liberty", *_argv(args)])):
                print(path)


def cmd_compare(args) -> None:
    from . import compare
    path = compare.write_kit_median(args.variant, args.corner, _cells(args), BUILD)
    print(path.read_text(), end="")


def cmd_all(args) -> None:
    args.variant = ["rc", "c"]
    cmd_extract(args)
    args.variant = ["rc", "c", "plain"]
    cmd_characterise(args)
    cmd_liberty(args)
    cmd_compare(args)


def parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="olra", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="step", required=True)
    steps = {"extract": cmd_extract, "characterise": cmd_characterise, "liberty": cmd_liberty,
             "compare": cmd_compare, "all": cmd_all}
    for name, func in steps.items():
        p = sub.add_parser(name)
        p.set_defaults(func=func)
        p.add_argument("--cell", action="append", help="short or full cell name (repeatable)")
        if name != "all":
            default = ["rc", "c"] if name == "extract" else ["rc", "c", "plain"]
            p.add_argument("--variant", nargs="+", default=default)
        if name not in ("extract",):
            p.add_argument("--corner", nargs="+", default=["tt"])
        if name in ("characterise", "all"):
            p.add_argument("--refine", type=int, default=0,
                           help="points added in each interval of the kit's index grid")
    return ap


def main(argv: list[str] | None = None) -> int:
    args = parser().parse_args(argv)
    try:
        args.func(args)
    except OlraError as exc:
        print(f"olra {args.step}: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
