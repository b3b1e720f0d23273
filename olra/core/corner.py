"""A corner as one value: its model section, supply, temperature, and the kit Liberty of the same
conditions with the thresholds of its header. The command line resolves each corner name once
and hands the value to every step."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import kit
from .errors import OlraError
from .liberty_header import Header, read_kit_header
from .measure import Thresholds

# name: (section of libs.tech/combined/sky130.lib.spice, the kit Liberty's conditions)
SECTIONS = {"tt": ("tt", "tt_025C_1v80"), "ss": ("ss", "ss_100C_1v60"),
            "ff": ("ff", "ff_n40C_1v95")}
NAMES = tuple(SECTIONS)


@dataclass(frozen=True)
class Corner:
    name: str            # tt, ss, ff
    section: str         # model section
    vdd: float           # V, the kit header's nom_voltage
    temp: float          # degC, its nom_temperature
    kit_lib: Path        # the kit's Liberty of these conditions
    header: Header

    def __str__(self) -> str:
        return self.name

    @property
    def thresholds(self) -> Thresholds:
        return Thresholds.from_header(self.header)


def resolve(name: str) -> Corner:
    """The corner of a name; an unknown name or a missing kit Liberty fails in one line."""
    if name not in SECTIONS:
        raise OlraError(f"unknown corner '{name}'; the corners are {', '.join(NAMES)}")
    section, conditions = SECTIONS[name]
    path = kit.pdk_root() / f"libs.ref/{kit.LIBRARY}/lib/{kit.LIBRARY}__{conditions}.lib"
    if not path.is_file():
        raise OlraError(f"corner {name}: missing kit Liberty {path}")
    header = read_kit_header(path)
    return Corner(name, section, header.nom_voltage, header.nom_temperature, path, header)
