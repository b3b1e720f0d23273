"""Signoff benches: `python -m olra.bench NAME` prints one `name = number` line a figure.

    python -m olra.bench layers
    python -m olra.bench wires
    python -m olra.bench path                                  (architecture 4.8, tt only)
    python -m olra.bench fanout                                (tt only: the fan-out path, the
                                   FO4 chain and the fan-out chain)
    python -m olra.bench intrinsic VARIANT [--build DIR --set SET]   at SIGNOFF_CORNER
                                   (architecture 4.7; SET is ci or release, olra/sample.toml)
"""
from __future__ import annotations

import sys
from pathlib import Path

from . import sample
from .chain import intrinsic as intrinsic_check
from .core.errors import OlraError
from .timing import fanout as fanout_check, path as path_check
from .wires import check, layers as layer_report, scope

BUILD = Path("build")


def layers(build: Path = BUILD) -> list[str]:
    lines = []
    for row in layer_report.read_layers(build):
        lines.append(f"layer_r_{row['layer']} = {float(row['layer_r_pct']):.4f}")
        lines.append(f"layer_c_{row['layer']} = {float(row['layer_c_pct']):.4f}")
    return lines


def wire_models(build: Path = BUILD) -> list[str]:
    """The judged figures of the wire check, stage delay and receiver slew of every pair of the
    wire scope on the layers that the report holds. A layer it does not hold (a run of
    `olra wires --layer`) prints nothing, and signoff fails its rows for want of a value."""
    check.signoff_corner(build)
    found = {row["figure"]: row for row in check.read_figures(build)}
    held = {pair.layer for pair in scope.pairs()
            if any(f"{prefix}_{pair.model}_{pair.layer}" in found for prefix, _ in check.KINDS)}
    lines = []
    for pair in scope.pairs():
        if pair.layer not in held:
            continue
        for prefix, _ in check.KINDS:
            name = f"{prefix}_{pair.model}_{pair.layer}"
            row = found.get(name)
            if row is None or row.get("judged") != "yes":
                raise OlraError(f"no judged figure {name} in the wire report (run olra wires)")
            lines.append(f"{name} = {row['value']:.4f}")
    return lines


def intrinsic(variant: str, build: Path = BUILD, set_name: str = "ci") -> list[str]:
    """intrinsic_self and intrinsic_kit of a delivered pair at SIGNOFF_CORNER, over the cells
    that the set builds and the pair delivers."""
    return intrinsic_check.bench(build, variant, list(sample.cells(set_name)))


def path(build: Path = BUILD) -> list[str]:
    """path_met2: the worst |error| of OpenSTA's path delay against ngspice over both edges."""
    return [f"path_met2 = {path_check.figure(build):.4f}"]


def fanout(build: Path = BUILD) -> list[str]:
    """path_fanout_<variant>, path_fo4_<variant> and path_chain_<variant>: the worst |error| over
    the ends and edges of the fan-out path, the FO4 chain and the fan-out chain, each delivered tt
    variant."""
    return [f"{name} = {value:.4f}" for name, value in fanout_check.figures(build).items()]


BENCHES = {"layers": layers, "wires": wire_models, "path": path, "fanout": fanout,
           "intrinsic": intrinsic}
USAGE = ("usage: python -m olra.bench layers | wires | path | fanout | intrinsic VARIANT "
         "[--build DIR --set ci|release]")


def _parse(argv: list[str]):
    """(bench, its arguments) or None."""
    if not argv or argv[0] not in BENCHES:
        return None
    if argv[0] != "intrinsic":
        return (argv[0], ()) if len(argv) == 1 else None
    rest = argv[1:]
    build, set_name = BUILD, "ci"
    if len(rest) == 5 and rest[1] == "--build" and rest[3] == "--set":
        build, set_name = Path(rest[2]), rest[4]
        rest = rest[:1]
    if len(rest) != 1 or rest[0].startswith("-"):
        return None
    return "intrinsic", (rest[0], build, set_name)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parsed = _parse(argv)
    if parsed is None:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        lines = BENCHES[parsed[0]](*parsed[1])
    except OlraError as exc:
        print(f"olra bench {parsed[0]}: error: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
