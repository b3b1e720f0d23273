"""The Liberty header: units, thresholds and operating conditions, read from a file, never typed in.

The kit's 12.8 MB Liberty is parsed up to its first cell only.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, fields, replace
from functools import lru_cache
from pathlib import Path

from .errors import OlraError
from .liberty_syntax import (Group, attr, complex_attrs, num, numbers, one_complex, read_text,
                             statement, subgroups, to_float, tokens)


@dataclass(frozen=True)
class OperatingConditions:
    name: str
    voltage: float       # V
    process: float
    temperature: float   # degC
    tree_type: str


@dataclass(frozen=True)
class Header:
    """Library-level attributes, each read from a Liberty file (never typed in)."""
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple[float, str]
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    default_operating_conditions: str
    operating_conditions: OperatingConditions
    voltage_map: tuple[tuple[str, float], ...]    # (voltage_name, V)
    default_max_transition: float                 # ns
    delay_model: str


def _capacitive_load_unit(lib: Group) -> tuple[float, str]:
    args = one_complex(lib, "capacitive_load_unit")
    if len(args) != 2:
        raise OlraError(f"{lib.where}: capacitive_load_unit{args} is not (value, unit)")
    return to_float(args[0], f"{lib.where}: capacitive_load_unit"), args[1]


def _operating_conditions(lib: Group, name: str) -> OperatingConditions:
    found = [g for g in subgroups(lib, "operating_conditions") if g.args == (name,)]
    if len(found) != 1:
        raise OlraError(f"{lib.where}: no operating_conditions ({name}) named by default_operating_conditions")
    g = found[0]
    return OperatingConditions(name, num(g, "voltage"), num(g, "process"), num(g, "temperature"),
                               attr(g, "tree_type"))


def _voltage_map(lib: Group) -> tuple[tuple[str, float], ...]:
    entries = complex_attrs(lib, "voltage_map")
    if not entries or any(len(e) != 2 for e in entries):
        raise OlraError(f"{lib.where}: voltage_map missing or not (name, value)")
    return tuple((n, to_float(v, f"{lib.where}: voltage_map {n}")) for n, v in entries)


def header_of(lib: Group) -> Header:
    """The Header of a parsed library group; a missing attribute fails naming it."""
    values: dict[str, object] = {}
    for f in fields(Header):
        if f.type == "str":
            values[f.name] = attr(lib, f.name)
        elif f.type == "float":
            values[f.name] = num(lib, f.name)
    values["capacitive_load_unit"] = _capacitive_load_unit(lib)
    values["operating_conditions"] = _operating_conditions(lib, values["default_operating_conditions"])
    values["voltage_map"] = _voltage_map(lib)
    return Header(**values)


def require_olra_units(header: Header, where: str) -> None:
    """OLRA's numbers are in ns, pF, nW and V: a library in other units fails."""
    units = (header.time_unit, header.capacitive_load_unit[0], header.capacitive_load_unit[1].lower(),
             header.leakage_power_unit, header.voltage_unit)
    if units != ("1ns", 1.0, "pf", "1nW", "1V"):
        raise OlraError(f"{where}: units {units} are not OLRA's (1ns, 1 pf, 1nW, 1V)")


CELL_START = re.compile(r'^[ \t]*cell[ \t]*\(', re.M)


@lru_cache(maxsize=4)
def kit_text(path: Path) -> str:
    return read_text(path)


@lru_cache(maxsize=8)
def _kit_header_group(path: Path) -> Group:
    """The library group parsed up to its first cell group."""
    text = kit_text(path)
    first = CELL_START.search(text)
    toks = tokens(text, str(path), 0, 1, first.start() if first else len(text))
    if not toks or toks[0][:2] != ("word", "library"):
        raise OlraError(f"{path}:1: does not start with a library group")
    return statement(toks, 0, str(path), may_end=first is not None)[1]


def read_kit_header(path: Path | str) -> Header:
    """The kit library's Header, read from the text before its first cell."""
    return header_of(_kit_header_group(Path(path)))


def kit_template(path: Path | str, name: str = "del_1_7_7") -> tuple[tuple[float, ...], tuple[float, ...]]:
    """index_1, index_2 of the kit's lu_table_template (name). The kit's are placeholders 1..7."""
    lib = _kit_header_group(Path(path))
    found = [g for g in subgroups(lib, "lu_table_template") if g.args == (name,)]
    if len(found) != 1:
        raise OlraError(f"{path}: no lu_table_template ({name})")
    g = found[0]
    variables = (attr(g, "variable_1"), attr(g, "variable_2"))
    if variables != ("input_net_transition", "total_output_net_capacitance"):
        raise OlraError(f"{g.where}: lu_table_template ({name}) has variables {variables}")
    return tuple(numbers(one_complex(g, i)[0], f"{g.where}: {i}") for i in ("index_1", "index_2"))


def conditions_name(corner) -> str:
    """tt, 1.80 V, 25 degC -> tt_025C_1v80; ff, 1.95 V, -40 degC -> ff_n40C_1v95 (the kit's naming)."""
    sign = "n" if corner.temp < 0 else ""
    temp = f"{sign}{abs(corner.temp):0{3 - len(sign)}.0f}C"
    return f"{corner.name}_{temp}_{corner.vdd:.2f}".replace(".", "v")


def corner_header(kit: Header, corner) -> Header:
    """The kit header at the corner's vdd (V) and temp (degC); power rails move, ground rails stay at 0 V."""
    rails = []
    for name, volts in kit.voltage_map:
        if volts not in (0.0, kit.nom_voltage):
            raise OlraError(f"voltage_map {name} = {volts} V is neither 0 V nor nom_voltage {kit.nom_voltage} V")
        rails.append((name, corner.vdd if volts == kit.nom_voltage else 0.0))
    name = conditions_name(corner)
    conditions = replace(kit.operating_conditions, name=name, voltage=corner.vdd, temperature=corner.temp)
    return replace(kit, nom_voltage=corner.vdd, nom_temperature=corner.temp, default_operating_conditions=name,
                   operating_conditions=conditions, voltage_map=tuple(rails))
