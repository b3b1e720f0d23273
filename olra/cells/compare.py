"""OLRA's tables beside the kit's: the median |error| of delays and slews, per variant and corner.

Each entry of cell_rise, cell_fall, rise_transition and fall_transition of OLRA's table is
compared with the kit's table of the same cell, related_pin and corner, interpolated at OLRA's
index point: error = (OLRA - kit) / kit. The kit's tables are read, never written. Written to
build/report/kit_median.csv; the figure is a study figure beside signoff's `reference` check.
"""
from __future__ import annotations

import csv
import statistics
from pathlib import Path

from . import liberty_model, nldm, tables
from ..core import kit
from ..core.corner import Corner
from ..core.errors import OlraError

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def errors_of(ours: nldm.Table, theirs: nldm.Table) -> list[float]:
    """Relative errors of every entry of `ours` against `theirs`, interpolated at our points."""
    out = []
    for i, x1 in enumerate(ours.index_1):
        for j, x2 in enumerate(ours.index_2):
            ref = nldm.interpolate(theirs, x1, x2)
            if ref == 0:
                raise OlraError(f"kit table {theirs.origin} is zero at ({x1}, {x2})")
            out.append((ours.values[i][j] - ref) / abs(ref))
    return out


def worst_kit_timing(kcell: liberty_model.Cell, output: str, pin: str, kind: str) -> nldm.Table:
    """The kit may give two timing groups for one related_pin (one per sense): take the
    slower entry of the two at each point, as OLRA's written arc is the slowest state."""
    found = liberty_model.arc_timings(kcell, output, pin)
    first = getattr(found[0], kind)
    if len(found) == 1:
        return first
    rows = []
    for i in range(len(first.index_1)):
        rows.append(tuple(max(getattr(t, kind).values[i][j] for t in found)
                          for j in range(len(first.index_2))))
    return nldm.Table(first.index_1, first.index_2, tuple(rows), first.origin)


def cell_errors(variant: str, corner: Corner, cell: str, build: Path) -> list[float]:
    data = tables.load_char(variant, corner.name, cell, build)
    ours = tables.cell_group(data)
    kcell = liberty_model.read_kit_cell(corner.kit_lib, kit.full_name(cell))
    errs: list[float] = []
    for pin in ours.output_pins:
        for timing in pin.timing:
            for kind in KINDS:
                errs += errors_of(getattr(timing, kind),
                                  worst_kit_timing(kcell, pin.name, timing.related_pin, kind))
    return errs


def median_abs(errs: list[float]) -> float:
    if not errs:
        raise OlraError("no entries to take a median of")
    return statistics.median(abs(e) for e in errs)


def write_kit_median(variants: list[str], corners: list[Corner], cells: list[str],
                     build: Path) -> Path:
    path = build / "report" / "kit_median.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = []
    for variant in variants:
        for corner in corners:
            every: list[float] = []
            for cell in cells:
                errs = cell_errors(variant, corner, cell, build)
                every += errs
                rows.append([variant, corner.name, kit.full_name(cell), len(errs),
                             f"{100 * median_abs(errs):.3f}"])
            rows.append([variant, corner.name, "all", len(every), f"{100 * median_abs(every):.3f}"])
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["variant", "corner", "cell", "entries", "median_abs_error_pct"])
        w.writerows(rows)
    return path
