"""The fixed list of delivered (variant, corner) pairs, olra/delivered.toml."""
from __future__ import annotations

from pathlib import Path

from .errors import OlraError
from .files import read_toml_tables

LIST = Path(__file__).parent / "delivered.toml"
VARIANTS = ("rc", "c", "plain")
CORNERS = ("tt", "ss", "ff")


def pairs(path: Path = LIST) -> list[tuple[str, str]]:
    entries = read_toml_tables(path, "pair", "delivered list")
    out = []
    for entry in entries:
        if not {"variant", "corner"} <= set(entry) <= {"variant", "corner", "left_out"}:
            raise OlraError(f"{path}: a pair has variant, corner and left_out only, "
                            f"not {sorted(entry)}")
        if entry["variant"] not in VARIANTS or entry["corner"] not in CORNERS:
            raise OlraError(f"{path}: unknown pair {entry['variant']}/{entry['corner']}; "
                            f"variants {VARIANTS}, corners {CORNERS}")
        out.append((entry["variant"], entry["corner"]))
    if len(set(out)) != len(out):
        raise OlraError(f"{path}: a pair is listed twice")
    return out


def is_delivered(variant: str, corner: str, path: Path = LIST) -> bool:
    return (variant, corner) in pairs(path)


def left_out(variant: str, corner: str, path: Path = LIST) -> list[str]:
    """Cells (short names) of a delivered pair that are left out of its written Liberty."""
    pairs(path)  # every check of the list first
    for entry in read_toml_tables(path, "pair", "delivered list"):
        if (entry["variant"], entry["corner"]) == (variant, corner):
            cells = entry.get("left_out", [])
            if not isinstance(cells, list) or not all(isinstance(c, str) for c in cells):
                raise OlraError(f"{path}: left_out of {variant}/{corner} is a list of cell names")
            return cells
    raise OlraError(f"{path}: {variant}/{corner} is not a delivered pair")
