"""Drive region and clock-locality reach of each delivered drive distance (architecture section
4.7), build/report/reach.csv.

The region is a square of side L_d and holds L_d^2 x density gates. In one clock a signal crosses
n = floor(G x s) drive distances, G the gate delays per clock and s the wire share of them, so it
reaches n x L_d ("Will Physical Scalability Sabotage Performance Gains?", Clock speed trends).
"""
from __future__ import annotations

import csv
import math
from decimal import Decimal, InvalidOperation
from pathlib import Path

from . import drive
from ..cells import liberty_model
from ..core import kit
from ..core.corner import resolve
from ..core.errors import OlraError
from ..core.files import csv_text, read_csv, write_atomic
from ..wires import metrics

REPORT = "reach.csv"

# the paper's 25 gate delays a clock, half of them in wires
GATES_PER_CLOCK = "25"
WIRE_SHARE = "0.5"
DENSITY_CELL = "nand2_1"

COLUMNS = ("variant", "corner", "cell", "layer", "l_d_um", "l_x_um", "l_s_um",
           "l_s_input_slew_ps", "l_d_past", "l_x_past", "l_s_past", "delivered")


# Command-line numbers

def number(text: str, name: str) -> Decimal:
    """A number as the command line spells it, kept as an exact decimal."""
    try:
        value = Decimal(text)
    except (InvalidOperation, TypeError, ValueError):
        raise OlraError(f"{name} must be a number, not '{text}'") from None
    if not value.is_finite():
        raise OlraError(f"{name} must be a finite number, not '{text}'")
    # The results are floats, so a value a float cannot hold is refused here.
    as_float = float(value)
    if math.isinf(as_float) or (value != 0 and as_float == 0):
        raise OlraError(f"{name} is out of range: '{text}'")
    return value


def positive(text: str, name: str) -> float:
    number(text, name)
    return metrics.positive(name, text)


# Reach arithmetic

def hops(gates_text: str, share_text: str) -> int:
    """n = floor(G x s), the whole drive distances a signal crosses in one clock."""
    gates = number(gates_text, "gate delays per clock (--gates-per-clock)")
    share = number(share_text, "wire share (--wire-share)")
    if gates <= 0:
        raise OlraError("gate delays per clock (--gates-per-clock) must be above zero, "
                        f"not '{gates_text}'")
    if not 0 < share <= 1:
        raise OlraError("wire share (--wire-share) must be above 0 and at most 1, "
                        f"not '{share_text}'")
    count = metrics.clock_hops(gates, share)
    if count < 1:
        raise OlraError(f"G x s = {gates_text} x {share_text} is below 1, so a signal crosses "
                        "no drive distance in a clock")
    return count


def gates_reached(l_d_mm: float, density: float, die_side_mm: float | None = None) -> float:
    """Gates in the drive region, a square of side L_d (mm) at density gates per mm^2; on a
    given die, never more than the die holds."""
    if die_side_mm is not None:
        return metrics.reachable_gates(l_d_mm, die_side_mm, die_side_mm ** 2 * density)
    return l_d_mm ** 2 * density


def reach_mm(count: int, l_d_mm: float) -> float:
    distance = count * l_d_mm
    if not math.isfinite(distance):
        raise OlraError(f"reach of {count} x {l_d_mm} mm is out of range")
    return distance


def share(reach: float, die_side_mm: float) -> float:
    """Reach as a share of the die side, above 1 where the die is crossed within the clock."""
    return metrics.reach_share(reach, die_side_mm)


def default_density() -> float:
    """Gates per mm^2 of nand2_1 (its area in the kit's tt Liberty) at utilisation 0.5."""
    cell = liberty_model.read_kit_cell(resolve("tt").kit_lib, f"{kit.LIBRARY}__{DENSITY_CELL}")
    return metrics.gate_density_per_mm2(cell.area, metrics.UTILISATION)


# Drive report

def delivered_rows(path: Path) -> list[dict]:
    """The delivered rows of drive.csv; a missing or garbled report names olra drive."""
    try:
        found = read_csv(path, "olra drive")
    except (UnicodeDecodeError, csv.Error) as exc:
        raise OlraError(f"cannot read {path}: {exc} (run olra drive)") from None
    if not found:
        raise OlraError(f"{path} holds no rows (run olra drive)")
    missing = [c for c in COLUMNS if c not in found[0]]
    if missing:
        raise OlraError(f"{path} has no column{'s' if len(missing) > 1 else ''} "
                        f"{', '.join(missing)} (run olra drive)")

    out = []
    for row in found:
        where = " ".join(row[c] for c in ("variant", "corner", "cell", "layer") if row[c])
        if None in row or None in row.values():
            raise OlraError(f"{path}: the row of {where} does not match the header "
                            "(run olra drive)")
        if row["delivered"] == "yes":
            out.append(row)
        elif not row["delivered"].startswith("no:"):
            raise OlraError(f"{path}: the row of {where} has delivered '{row['delivered']}', "
                            "neither 'yes' nor 'no: ...' (run olra drive)")
    if not out:
        raise OlraError(f"{path} holds no delivered row, so there is no drive distance to "
                        "reach with")
    return out


def drive_distance_mm(row: dict, path: Path) -> float:
    try:
        l_d = float(row["l_d_um"])
    except ValueError:
        l_d = math.nan
    if not (math.isfinite(l_d) and l_d > 0):
        where = " ".join(row[c] for c in ("variant", "corner", "cell", "layer"))
        raise OlraError(f"{path}: the row of {where} has l_d_um '{row['l_d_um']}', not a length "
                        "above zero (run olra drive)")
    return l_d / 1000


def write_report(build: Path, gates_text: str = GATES_PER_CLOCK, share_text: str = WIRE_SHARE,
                 die_side_text: str | None = None, density_text: str | None = None) -> Path:
    """build/report/reach.csv from the delivered rows of build/report/drive.csv. Every input is
    checked before anything is written."""
    count = hops(gates_text, share_text)
    die_side = None
    if die_side_text is not None:
        die_side = positive(die_side_text, "die side (--die-side-mm)")
    density = None
    if density_text is not None:
        density = positive(density_text, "gate density (--density)")

    report = Path(build) / "report"
    source = report / drive.REPORT
    found = delivered_rows(source)
    if density is None:
        density = default_density()
        origin = (f"default: 1e6 / area of {DENSITY_CELL} in the kit's tt Liberty x utilisation "
                  f"{metrics.UTILISATION:g}")
    else:
        origin = "given"

    rows = []
    for row in found:
        l_d_mm = drive_distance_mm(row, source)
        reach = reach_mm(count, l_d_mm)
        rows.append({
            **{c: row[c] for c in COLUMNS if c != "delivered"},
            "region_side_mm": l_d_mm, "gates_reached": gates_reached(l_d_mm, density, die_side),
            "hops": count, "reach_mm": reach,
            "die_side_mm": "" if die_side is None else die_side,
            "share_of_die": "" if die_side is None else share(reach, die_side)})

    die = "no die side" if die_side is None else f"die side {die_side_text.strip()} mm"
    header = (f"Drive region and clock-locality reach: generated by olra reach from "
              f"{drive.REPORT}, G = {gates_text.strip()}, s = {share_text.strip()}, n = {count}, "
              f"density {density:,.6g} per mm^2 ({origin}), {die}")
    return write_atomic(report / REPORT, csv_text(rows, header), "reach report")
