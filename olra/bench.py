"""Signoff benches: `python -m olra.bench NAME` prints one `name = number` line a figure."""
from __future__ import annotations

import sys
from pathlib import Path

from . import layers as layer_report
from . import scope, wires
from .errors import OlraError

BUILD = Path("build")


def layers(build: Path = BUILD) -> list[str]:
    lines = []
    for row in layer_report.read_layers(build):
        lines.append(f"layer_r_{row['layer']} = {float(row['layer_r_pct']):.4f}")
        lines.append(f"layer_c_{row['layer']} = {float(row['layer_c_pct']):.4f}")
    return lines


def wire_models(build: Path = BUILD) -> list[str]:
    """The judged figures of the wire check, stage delay and receiver slew of every pair of the
    wire scope."""
    wires.signoff_corner(build)
    found = {row["figure"]: row for row in wires.read_figures(build)}
    lines = []
    for pair in scope.pairs():
        for prefix, _ in wires.KINDS:
            name = f"{prefix}_{pair.model}_{pair.layer}"
            row = found.get(name)
            if row is None or row.get("judged") != "yes":
                raise OlraError(f"no judged figure {name} in the wire report (run olra wires)")
            lines.append(f"{name} = {row['value']:.4f}")
    return lines


BENCHES = {"layers": layers, "wires": wire_models}


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python -m olra.bench {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        lines = BENCHES[argv[0]]()
    except OlraError as exc:
        print(f"olra bench {argv[0]}: error: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
