"""The fixed list of delivered (variant, corner) pairs, olra/delivered.toml, with the cells and
arcs each pair leaves out of its written Liberty, by the check that they miss: left_out for the
kit median, left_out_arcs for a committed grid's midpoint, and intrinsic_left_out for
intrinsic_self (architecture sections 4.7 and 5). A cell with an arc left out leaves the Liberty
whole, because a pin without a timing group gives OpenSTA no path and ABC a zero delay."""
from __future__ import annotations

import re
from pathlib import Path

from ..core.errors import OlraError
from ..core.files import PACKAGE, read_toml_tables

LIST = PACKAGE / "delivered.toml"
VARIANTS = ("rc", "c", "plain")
CORNERS = ("tt", "ss", "ff")
KEYS = {"variant", "corner", "left_out", "left_out_arcs", "intrinsic_left_out"}
# the key of each check's cells and arcs
CELL_KEYS = {"kit_median": "left_out", "intrinsic_self": "intrinsic_left_out"}
ARC_KEYS = {"midpoint": "left_out_arcs"}
_ARC = re.compile(r"^([a-z0-9_]+)/([A-Z][A-Z0-9_]*)->([A-Z][A-Z0-9_]*)$")


def pairs(path: Path = LIST) -> list[tuple[str, str]]:
    entries = read_toml_tables(path, "pair", "delivered list")
    out = []
    for entry in entries:
        if not {"variant", "corner"} <= set(entry) <= KEYS:
            raise OlraError(f"{path}: a pair has variant, corner, {', '.join(sorted(KEYS - {'variant', 'corner'}))} "
                            f"only, not {sorted(entry)}")
        if entry["variant"] not in VARIANTS or entry["corner"] not in CORNERS:
            raise OlraError(f"{path}: unknown pair {entry['variant']}/{entry['corner']}; "
                            f"variants {VARIANTS}, corners {CORNERS}")
        out.append((entry["variant"], entry["corner"]))
    if len(set(out)) != len(out):
        raise OlraError(f"{path}: a pair is listed twice")
    return out


def is_delivered(variant: str, corner: str, path: Path = LIST) -> bool:
    return (variant, corner) in pairs(path)


def _entry(variant: str, corner: str, path: Path) -> dict:
    pairs(path)  # every check of the list first
    for entry in read_toml_tables(path, "pair", "delivered list"):
        if (entry["variant"], entry["corner"]) == (variant, corner):
            return entry
    raise OlraError(f"{path}: {variant}/{corner} is not a delivered pair")


def _cells(variant: str, corner: str, key: str, path: Path) -> list[str]:
    cells = _entry(variant, corner, path).get(key, [])
    if not isinstance(cells, list) or not all(isinstance(c, str) for c in cells):
        raise OlraError(f"{path}: {key} of {variant}/{corner} is a list of cell names")
    if len(set(cells)) != len(cells):
        raise OlraError(f"{path}: {key} of {variant}/{corner} names a cell twice")
    return cells


def left_out_for(variant: str, corner: str, check: str, path: Path = LIST) -> list[str]:
    """Cells (short names) left out of a delivered pair's Liberty for missing one check."""
    if check not in CELL_KEYS:
        raise OlraError(f"a cell is left out for {', '.join(CELL_KEYS)}, not '{check}'")
    return _cells(variant, corner, CELL_KEYS[check], path)


def left_out_listed(variant: str, corner: str, path: Path = LIST) -> list[str]:
    """Cells listed whole, for the cell checks."""
    out: list[str] = []
    for check in CELL_KEYS:
        for cell in left_out_for(variant, corner, check, path):
            if cell in out:
                raise OlraError(f"{path}: {cell} of {variant}/{corner} is left out for two checks")
            out.append(cell)
    return out


def left_out(variant: str, corner: str, path: Path = LIST) -> list[str]:
    """Cells (short names) of a delivered pair that are left out of its written Liberty: those
    listed whole, then each cell with an arc left out."""
    out = left_out_listed(variant, corner, path)
    for cell, _, _ in left_out_arcs(variant, corner, path):
        if cell not in out:
            out.append(cell)
    return out


def left_out_arcs_for(variant: str, corner: str, check: str,
                      path: Path = LIST) -> list[tuple[str, str, str]]:
    """Arcs (cell, related pin, output) of a delivered pair's cells that are left out of its
    written Liberty for missing one check, named "cell/pin->output" (nand3_2/A->Y)."""
    if check not in ARC_KEYS:
        raise OlraError(f"an arc is left out for {', '.join(ARC_KEYS)}, not '{check}'")
    key = ARC_KEYS[check]
    names = _entry(variant, corner, path).get(key, [])
    where = f"{path}: {key} of {variant}/{corner}"
    if not isinstance(names, list) or not all(isinstance(n, str) for n in names):
        raise OlraError(f"{where} is a list of arc names (cell/pin->output)")
    if len(set(names)) != len(names):
        raise OlraError(f"{where}: an arc is named twice")
    cells = left_out_listed(variant, corner, path)
    out = []
    for name in names:
        m = _ARC.match(name)
        if not m:
            raise OlraError(f"{where}: '{name}' is not cell/pin->output (nand3_2/A->Y)")
        if m.group(1) in cells:
            raise OlraError(f"{where}: {name} is an arc of a cell already left out for a cell "
                            f"check")
        out.append((m.group(1), m.group(2), m.group(3)))
    return out


def left_out_arcs(variant: str, corner: str, path: Path = LIST) -> list[tuple[str, str, str]]:
    """Every arc left out of a delivered pair's written Liberty, whatever the check."""
    out: list[tuple[str, str, str]] = []
    for check in ARC_KEYS:
        for arc in left_out_arcs_for(variant, corner, check, path):
            if arc in out:
                raise OlraError(f"{path}: arc {arc[0]}/{arc[1]}->{arc[2]} of {variant}/{corner} "
                                f"is left out for two checks")
            out.append(arc)
    return out
