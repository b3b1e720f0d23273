"""The fixed list of delivered (variant, corner) pairs, olra/delivered.toml, with the cells and
arcs each pair leaves out."""
from __future__ import annotations

import re
from pathlib import Path

from .errors import OlraError
from .files import read_toml_tables

LIST = Path(__file__).parent / "delivered.toml"
VARIANTS = ("rc", "c", "plain")
CORNERS = ("tt", "ss", "ff")
KEYS = {"variant", "corner", "left_out", "left_out_arcs"}
_ARC = re.compile(r"^([a-z0-9_]+)/([A-Z][A-Z0-9_]*)->([A-Z][A-Z0-9_]*)$")


def pairs(path: Path = LIST) -> list[tuple[str, str]]:
    entries = read_toml_tables(path, "pair", "delivered list")
    out = []
    for entry in entries:
        if not {"variant", "corner"} <= set(entry) <= KEYS:
            raise OlraError(f"{path}: a pair has variant, corner, left_out and left_out_arcs "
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


def left_out(variant: str, corner: str, path: Path = LIST) -> list[str]:
    """Cells (short names) of a delivered pair that are left out of its written Liberty."""
    cells = _entry(variant, corner, path).get("left_out", [])
    if not isinstance(cells, list) or not all(isinstance(c, str) for c in cells):
        raise OlraError(f"{path}: left_out of {variant}/{corner} is a list of cell names")
    return cells


def left_out_arcs(variant: str, corner: str, path: Path = LIST) -> list[tuple[str, str, str]]:
    """Arcs (cell, related pin, output) of a delivered pair's cells that are left out of its
    written Liberty, named "cell/pin->output" (nand3_2/A->Y)."""
    names = _entry(variant, corner, path).get("left_out_arcs", [])
    where = f"{path}: left_out_arcs of {variant}/{corner}"
    if not isinstance(names, list) or not all(isinstance(n, str) for n in names):
        raise OlraError(f"{where} is a list of arc names (cell/pin->output)")
    if len(set(names)) != len(names):
        raise OlraError(f"{where}: an arc is named twice")
    cells = left_out(variant, corner, path)
    out = []
    for name in names:
        m = _ARC.match(name)
        if not m:
            raise OlraError(f"{where}: '{name}' is not cell/pin->output (nand3_2/A->Y)")
        if m.group(1) in cells:
            raise OlraError(f"{where}: {name} is an arc of a cell left out whole")
        out.append((m.group(1), m.group(2), m.group(3)))
    return out
