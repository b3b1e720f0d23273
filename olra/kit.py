"""Kit paths, the cell list and the corners.

Everything is read where it lies under $PDK_ROOT/sky130A; nothing of the kit is copied.
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .errors import OlraError

PDK = "sky130A"
LIBRARY = "sky130_fd_sc_hd"

# The cells of the architecture (section 1), short names. The first issue builds the first two.
CELLS = ("inv_1", "clkbuf_4", "buf_8", "nand3_2", "mux2i_1", "a22oi_1")
DEFAULT_CELLS = ("inv_1", "nand3_2")
SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")


@dataclass(frozen=True)
class Corner:
    name: str        # OLRA's corner name: tt, ss, ff
    section: str     # section of libs.tech/combined/sky130.lib.spice
    vdd: float       # V
    temp: float      # degC
    kit_lib: str     # the kit's Liberty of the same conditions

    @property
    def lib_name(self) -> str:
        return Path(self.kit_lib).stem.replace(f"{LIBRARY}__", "")


CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 25.0, f"{LIBRARY}__tt_025C_1v80.lib"),
    "ss": Corner("ss", "ss", 1.60, 100.0, f"{LIBRARY}__ss_100C_1v60.lib"),
    "ff": Corner("ff", "ff", 1.95, -40.0, f"{LIBRARY}__ff_n40C_1v95.lib"),
}


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise OlraError("PDK_ROOT is not set: OLRA reads the sky130A kit under $PDK_ROOT")
    path = Path(root) / PDK
    if not path.is_dir():
        raise OlraError(f"no {PDK} under PDK_ROOT ({root})")
    return path


def _must(path: Path, what: str) -> Path:
    if not path.is_file():
        raise OlraError(f"missing kit file ({what}): {path}")
    return path


def models_lib() -> Path:
    return _must(pdk_root() / "libs.tech/combined/sky130.lib.spice", "device models")


def magicrc() -> Path:
    return _must(pdk_root() / "libs.tech/magic/sky130A.magicrc", "Magic rc file")


def magic_tech() -> Path:
    return _must(pdk_root() / "libs.tech/magic/sky130A.tech", "Magic tech file")


def cell_gds() -> Path:
    return _must(pdk_root() / f"libs.ref/{LIBRARY}/gds/{LIBRARY}.gds", "cell layouts")


def cell_spice() -> Path:
    return _must(pdk_root() / f"libs.ref/{LIBRARY}/spice/{LIBRARY}.spice", "plain cell netlists")


def cell_lef() -> Path:
    return _must(pdk_root() / f"libs.ref/{LIBRARY}/lef/{LIBRARY}.lef", "cell LEF")


def techlef(kind: str = "nom") -> Path:
    return _must(pdk_root() / f"libs.ref/{LIBRARY}/techlef/{LIBRARY}__{kind}.tlef", "technology LEF")


def kit_liberty(corner: str) -> Path:
    return _must(pdk_root() / f"libs.ref/{LIBRARY}/lib/{corner_of(corner).kit_lib}", "kit Liberty")


def corner_of(name: str) -> Corner:
    try:
        return CORNERS[name]
    except KeyError:
        raise OlraError(f"unknown corner '{name}'; OLRA knows {', '.join(CORNERS)}") from None


def full_name(cell: str) -> str:
    """'inv_1' or 'sky130_fd_sc_hd__inv_1' -> 'sky130_fd_sc_hd__inv_1'; an unknown cell fails."""
    short = cell.removeprefix(f"{LIBRARY}__")
    if short not in CELLS:
        raise OlraError(f"unknown cell '{cell}': OLRA's cells are {', '.join(CELLS)}")
    return f"{LIBRARY}__{short}"


def short_name(cell: str) -> str:
    return full_name(cell).removeprefix(f"{LIBRARY}__")


@lru_cache(maxsize=None)
def _subckt_lines(spice_path: str) -> dict[str, list[str]]:
    ports: dict[str, list[str]] = {}
    with open(spice_path) as fh:
        for line in fh:
            if line[:7].lower() == ".subckt":
                words = line.split()
                ports[words[1]] = words[2:]
    return ports


def port_order(cell: str) -> list[str]:
    """The kit's port order of the cell's plain netlist (A VGND VNB VPB VPWR Y for inv_1)."""
    name = full_name(cell)
    ports = _subckt_lines(str(cell_spice())).get(name)
    if not ports:
        raise OlraError(f"no .subckt {name} in {cell_spice()}")
    return list(ports)


@lru_cache(maxsize=None)
def _lef_sizes(lef_path: str) -> dict[str, tuple[float, float]]:
    sizes: dict[str, tuple[float, float]] = {}
    macro = None
    with open(lef_path) as fh:
        for line in fh:
            words = line.split()
            if len(words) >= 2 and words[0] == "MACRO":
                macro = words[1]
            elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
                sizes[macro] = (float(words[1]), float(words[3]))
                macro = None
    return sizes


def cell_area(cell: str) -> float:
    """Cell area in um^2 from the kit LEF's SIZE (1.38 x 2.72 = 3.7536 for inv_1)."""
    name = full_name(cell)
    size = _lef_sizes(str(cell_lef())).get(name)
    if size is None:
        raise OlraError(f"no MACRO {name} with a SIZE in {cell_lef()}")
    return round(size[0] * size[1], 6)


def is_supply(pin: str) -> bool:
    return pin in SUPPLY_PINS


def signal_ports(cell: str) -> list[str]:
    return [p for p in port_order(cell) if not is_supply(p)]


_SAFE = re.compile(r"^[A-Za-z0-9_]+$")


def safe_token(text: str) -> str:
    if not _SAFE.match(text):
        raise OlraError(f"unexpected name '{text}'")
    return text
