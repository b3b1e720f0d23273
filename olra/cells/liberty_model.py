"""The Liberty a cell library holds, as dataclasses, and its reader.

A table read from the kit carries origin "kit <file>" and the writer refuses it: no kit table is
ever written out. Units follow the kit header: time ns, capacitance pF, leakage nW, voltage V.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .functions import arcs_of
from .nldm import Table
from ..core import kit
from ..core.corner import Corner
from ..core.errors import OlraError
from ..core.liberty_header import (CELL_START, Header, header_of, kit_text, read_kit_header,
                                   require_olra_units)
from ..core.liberty_syntax import (Group, attr, num, numbers, one_complex, read_liberty, statement,
                                   subgroup, subgroups, tokens)


@dataclass(frozen=True)
class PgPin:
    name: str
    pg_type: str         # primary_ground, pwell, nwell, primary_power
    voltage_name: str


PG_PINS = (PgPin("VGND", "primary_ground", "VGND"), PgPin("VNB", "pwell", "VNB"),
           PgPin("VPB", "nwell", "VPB"), PgPin("VPWR", "primary_power", "VPWR"))


@dataclass(frozen=True)
class Leakage:
    when: str
    value: float         # nW


@dataclass(frozen=True)
class InputPin:
    name: str
    capacitance: float         # pF
    rise_capacitance: float    # pF
    fall_capacitance: float    # pF
    related_power_pin: str = "VPWR"
    related_ground_pin: str = "VGND"


@dataclass(frozen=True)
class Timing:
    related_pin: str
    timing_sense: str          # positive_unate, negative_unate, non_unate
    cell_rise: Table           # ns
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table
    when: str = ""             # "" writes no when
    timing_type: str = "combinational"


@dataclass(frozen=True)
class InternalPower:
    related_pin: str
    rise_power: Table          # energy per transition in the library's units (pJ for 1V x 1mA x 1ns)
    fall_power: Table
    when: str = ""


@dataclass(frozen=True)
class OutputPin:
    name: str
    function: str
    max_capacitance: float     # pF
    timing: tuple[Timing, ...]
    internal_power: tuple[InternalPower, ...] = ()
    related_power_pin: str = "VPWR"
    related_ground_pin: str = "VGND"


@dataclass(frozen=True)
class Cell:
    name: str
    area: float                # um^2
    input_pins: tuple[InputPin, ...]
    output_pins: tuple[OutputPin, ...]
    leakage_power: tuple[Leakage, ...]
    cell_leakage_power: float  # nW
    pg_pins: tuple[PgPin, ...] = PG_PINS


@dataclass(frozen=True)
class Library:
    name: str
    header: Header
    cells: tuple[Cell, ...]
    comment: str


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWERS = ("rise_power", "fall_power")


def _table_of(group: Group, origin: str) -> Table:
    index = [numbers(one_complex(group, i)[0], f"{group.where}: {i}") for i in ("index_1", "index_2")]
    rows = [numbers(row, f"{group.where}: values") for row in one_complex(group, "values")]
    try:
        return Table(index[0], index[1], tuple(rows), origin or group.where)
    except OlraError as err:
        raise OlraError(f"{group.where}: {group.kind}: {err}") from None


def _timing_of(g: Group, origin: str) -> Timing:
    tables = {k: _table_of(subgroup(g, k), origin) for k in TABLES}
    return Timing(attr(g, "related_pin"), attr(g, "timing_sense"), **tables,
                  when=g.attrs.get("when", ""), timing_type=attr(g, "timing_type"))


def _power_of(g: Group, origin: str) -> InternalPower:
    tables = {k: _table_of(subgroup(g, k), origin) for k in POWERS}
    return InternalPower(attr(g, "related_pin"), **tables, when=g.attrs.get("when", ""))


def _input_of(g: Group) -> InputPin:
    return InputPin(g.args[0], num(g, "capacitance"), num(g, "rise_capacitance"), num(g, "fall_capacitance"),
                    attr(g, "related_power_pin"), attr(g, "related_ground_pin"))


def _output_of(g: Group, origin: str) -> OutputPin:
    return OutputPin(g.args[0], attr(g, "function"), num(g, "max_capacitance"),
                     tuple(_timing_of(t, origin) for t in subgroups(g, "timing")),
                     tuple(_power_of(p, origin) for p in subgroups(g, "internal_power")),
                     attr(g, "related_power_pin"), attr(g, "related_ground_pin"))


def cell_of(group: Group, origin: str = "") -> Cell:
    """A parsed cell group as a Cell (input and output pins only; other directions fail)."""
    pins = subgroups(group, "pin")
    for p in pins:
        if attr(p, "direction") not in ("input", "output"):
            raise OlraError(f"{p.where}: pin {p.args[0]} direction {p.attrs['direction']} is not handled")
    return Cell(
        name=group.args[0],
        area=num(group, "area"),
        input_pins=tuple(_input_of(p) for p in pins if p.attrs["direction"] == "input"),
        output_pins=tuple(_output_of(p, origin) for p in pins if p.attrs["direction"] == "output"),
        leakage_power=tuple(Leakage(attr(g, "when"), num(g, "value")) for g in subgroups(group, "leakage_power")),
        cell_leakage_power=num(group, "cell_leakage_power"),
        pg_pins=tuple(PgPin(g.args[0], attr(g, "pg_type"), attr(g, "voltage_name"))
                      for g in subgroups(group, "pg_pin")))


def pin_directions(cell: Cell) -> dict[str, str]:
    return {**{p.name: "input" for p in cell.input_pins}, **{p.name: "output" for p in cell.output_pins}}


def output_pin(cell: Cell, name: str) -> OutputPin:
    for pin in cell.output_pins:
        if pin.name == name:
            return pin
    raise OlraError(f"cell {cell.name} has no output pin {name}")


def arc_timings(cell: Cell, output: str, related_pin: str) -> tuple[Timing, ...]:
    """The timing groups of output for related_pin (the kit may give two, one per sense)."""
    found = tuple(t for t in output_pin(cell, output).timing if t.related_pin == related_pin)
    if not found:
        raise OlraError(f"cell {cell.name} pin {output} has no timing for related_pin {related_pin}")
    return found


def kit_index(cell: Cell, output: str, related_pin: str) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """index_1 (input_net_transition, ns) and index_2 (total_output_net_capacitance, pF) of cell_rise."""
    grids = {(t.cell_rise.index_1, t.cell_rise.index_2) for t in arc_timings(cell, output, related_pin)}
    if len(grids) != 1:
        raise OlraError(f"cell {cell.name} {related_pin}->{output}: cell_rise tables on {len(grids)} grids")
    return grids.pop()


def read_library(path: Path | str) -> Library:
    """A Liberty file written by write_library, back into dataclasses."""
    lib = read_liberty(path)
    return Library(lib.args[0], header_of(lib),
                   tuple(cell_of(g, origin=str(path)) for g in subgroups(lib, "cell")),
                   attr(lib, "comment"))


def _kit_cell_group(path: Path, cell: str) -> Group:
    """Find 'cell ("name")' by text search and parse that group only."""
    text = kit_text(path)
    start = re.search(r'^[ \t]*cell[ \t]*\([ \t]*"?' + re.escape(cell) + r'"?[ \t]*\)', text, re.M)
    if start is None:
        raise OlraError(f"no cell {cell} in {path}")
    following = CELL_START.search(text, start.end())
    end = following.start() if following else len(text)
    line = text.count("\n", 0, start.start()) + 1
    toks = tokens(text, str(path), start.start(), line, end)
    what, group, _ = statement(toks, 0, str(path))
    if what != "group":
        raise OlraError(f"{path}:{line}: cell {cell} is not a group")
    return group


@lru_cache(maxsize=None)
def read_kit_cell(path: Path | str, full_cell_name: str) -> "Cell":
    """One kit cell as a Cell; its tables carry origin 'kit <file>' (for comparison only)."""
    path = Path(path)
    require_olra_units(read_kit_header(path), str(path))
    return cell_of(_kit_cell_group(path, full_cell_name), origin=f"kit {path.name}")


def cell_pins(cell: str, corner: Corner) -> tuple[str, str, str]:
    """(input pin, output pin, timing_sense) of a one-input cell, from the kit's function."""
    kcell = read_kit_cell(corner.kit_lib, kit.full_name(cell))
    directions = pin_directions(kcell)
    inputs = [p for p in kit.signal_ports(cell) if directions[p] == "input"]
    outputs = [p for p in kit.signal_ports(cell) if directions[p] == "output"]
    if len(inputs) != 1 or len(outputs) != 1:
        raise OlraError(f"{cell}: a stage cell has one input and one output, not {inputs} "
                        f"{outputs}")
    found = arcs_of(output_pin(kcell, outputs[0]).function, inputs[0], inputs)
    if found.timing_sense not in ("positive_unate", "negative_unate"):
        raise OlraError(f"{cell}: a stage driver must be unate, not {found.timing_sense}")
    return inputs[0], outputs[0], found.timing_sense
