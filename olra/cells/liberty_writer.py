"""The Liberty writer: OLRA's library as text, with the kit's header at the corner."""
from __future__ import annotations

import math
from dataclasses import fields
from pathlib import Path

from .functions import variables_of
from .liberty_model import Cell, InputPin, InternalPower, Library, OutputPin, POWERS, TABLES, Timing
from .nldm import Table
from ..core.errors import OlraError
from ..core.files import write_atomic
from ..core.kit import safe_token
from ..core.liberty_header import Header, require_olra_units

SENSES = ("positive_unate", "negative_unate", "non_unate")


def _fmt(x: float) -> str:
    if not math.isfinite(x):
        raise OlraError(f"cannot write {x!r}: not a finite number")
    return format(x, ".10g")


def _q(text: str) -> str:
    if any(c in text for c in '"\\\n'):
        raise OlraError(f"cannot write {text!r} as a Liberty string (quote, backslash or newline)")
    return f'"{text}"'


def _block(head: str, body: list[str]) -> list[str]:
    return [f"{head} {{"] + ["    " + line for line in body] + ["}"]


def _grid(table: Table) -> tuple[int, int]:
    return len(table.index_1), len(table.index_2)


def _template_lines(grid: tuple[int, int]) -> list[str]:
    """Templates declare the grid size only: index 1..n as placeholders, as the kit does.
    Every table carries its own index_1/index_2. (Yosys' abc -liberty fails on a template with no index.)"""
    body = ["variable_1 : input_net_transition;", "variable_2 : total_output_net_capacitance;",
            f'index_1 ("{", ".join(str(k + 1) for k in range(grid[0]))}");',
            f'index_2 ("{", ".join(str(k + 1) for k in range(grid[1]))}");']
    return (_block(f'lu_table_template ("del_1_{grid[0]}_{grid[1]}")', body)
            + _block(f'power_lut_template ("power_1_{grid[0]}_{grid[1]}")', body))


def _table_lines(kind: str, table: Table, template: str) -> list[str]:
    if table.origin.startswith("kit"):
        raise OlraError(f"{kind} table from {table.origin}: OLRA writes only its own measured tables")
    rows = [f'"{", ".join(_fmt(v) for v in row)}"' for row in table.values]
    body = [f'index_1 ("{", ".join(_fmt(x) for x in table.index_1)}");',
            f'index_2 ("{", ".join(_fmt(x) for x in table.index_2)}");',
            "values (" + ", \\\n        ".join(rows) + ");"]
    return _block(f'{kind} ("{template}_{_grid(table)[0]}_{_grid(table)[1]}")', body)


def _check_expr(expr: str, inputs: list[str], where: str) -> None:
    """A when or function string must parse and name only input pins."""
    if expr and not variables_of(expr) <= set(inputs):
        raise OlraError(f"{where}: '{expr}' names a pin that is not an input of {inputs}")


def _timing_lines(t: Timing, inputs: list[str], where: str) -> list[str]:
    if t.related_pin not in inputs or t.timing_sense not in SENSES or t.timing_type != "combinational":
        raise OlraError(f"{where}: timing related_pin {t.related_pin} / timing_sense {t.timing_sense} / "
                        f"timing_type {t.timing_type} not writable (inputs {inputs}, senses {SENSES})")
    _check_expr(t.when, inputs, where)
    body = [f"related_pin : {_q(t.related_pin)};", f"timing_sense : {_q(t.timing_sense)};",
            f"timing_type : {_q(t.timing_type)};"] + ([f"when : {_q(t.when)};"] if t.when else [])
    for kind in TABLES:
        body += _table_lines(kind, getattr(t, kind), "del_1")
    return _block("timing ()", body)


def _power_lines(p: InternalPower, inputs: list[str], where: str) -> list[str]:
    if p.related_pin not in inputs:
        raise OlraError(f"{where}: internal_power related_pin {p.related_pin} is not an input of {inputs}")
    _check_expr(p.when, inputs, where)
    body = [f"related_pin : {_q(p.related_pin)};"] + ([f"when : {_q(p.when)};"] if p.when else [])
    for kind in POWERS:
        body += _table_lines(kind, getattr(p, kind), "power_1")
    return _block("internal_power ()", body)


def _pin_lines(pin: InputPin | OutputPin, inputs: list[str], cell: str) -> list[str]:
    where = f"cell {cell} pin {pin.name}"
    body = [f"direction : {_q('input' if isinstance(pin, InputPin) else 'output')};"]
    if isinstance(pin, InputPin):
        body += [f"capacitance : {_fmt(pin.capacitance)};", f"rise_capacitance : {_fmt(pin.rise_capacitance)};",
                 f"fall_capacitance : {_fmt(pin.fall_capacitance)};"]
    else:
        _check_expr(pin.function, inputs, where)
        body += [f"function : {_q(pin.function)};", f"max_capacitance : {_fmt(pin.max_capacitance)};"]
        for t in pin.timing:
            body += _timing_lines(t, inputs, where)
        for p in pin.internal_power:
            body += _power_lines(p, inputs, where)
    body += [f"related_power_pin : {_q(pin.related_power_pin)};",
             f"related_ground_pin : {_q(pin.related_ground_pin)};"]
    return _block(f'pin ("{safe_token(pin.name)}")', body)


def _cell_lines(cell: Cell) -> list[str]:
    inputs = [p.name for p in cell.input_pins]
    body = [f"area : {_fmt(cell.area)};", f"cell_leakage_power : {_fmt(cell.cell_leakage_power)};"]
    for leak in cell.leakage_power:
        _check_expr(leak.when, inputs, f"cell {cell.name} leakage_power")
        body += _block("leakage_power ()", [f"when : {_q(leak.when)};", f"value : {_fmt(leak.value)};"])
    for pg in cell.pg_pins:
        body += _block(f'pg_pin ("{safe_token(pg.name)}")',
                       [f"pg_type : {_q(pg.pg_type)};", f"voltage_name : {_q(pg.voltage_name)};"])
    for pin in cell.input_pins + cell.output_pins:
        body += _pin_lines(pin, inputs, cell.name)
    return _block(f'cell ("{safe_token(cell.name)}")', body)


def _header_lines(h: Header) -> list[str]:
    lines = [f"{f.name} : {_q(getattr(h, f.name)) if f.type == 'str' else _fmt(getattr(h, f.name))};"
             for f in fields(Header) if f.type in ("str", "float") and f.name != "default_operating_conditions"]
    lines.append(f"capacitive_load_unit ({_fmt(h.capacitive_load_unit[0])}, {_q(h.capacitive_load_unit[1])});")
    oc = h.operating_conditions
    lines += _block(f"operating_conditions ({_q(oc.name)})",
                    [f"voltage : {_fmt(oc.voltage)};", f"process : {_fmt(oc.process)};",
                     f"temperature : {_fmt(oc.temperature)};", f"tree_type : {_q(oc.tree_type)};"])
    lines.append(f"default_operating_conditions : {_q(h.default_operating_conditions)};")
    lines += [f"voltage_map ({_q(name)}, {_fmt(volts)});" for name, volts in h.voltage_map]
    return lines


def library_text(lib: Library, generator: str) -> str:
    """The whole Liberty text of lib; every check is made here, before any file is touched."""
    require_olra_units(lib.header, f"library {lib.name}")
    if "*/" in generator:
        raise OlraError(f"generator {generator!r} cannot go in a comment")
    tables = [getattr(t, k) for c in lib.cells for p in c.output_pins for t in p.timing for k in TABLES]
    tables += [getattr(w, k) for c in lib.cells for p in c.output_pins for w in p.internal_power for k in POWERS]
    body = [f"comment : {_q(lib.comment)};"] + _header_lines(lib.header)
    for grid in sorted({_grid(t) for t in tables}):
        body += _template_lines(grid)
    for cell in lib.cells:
        body += _cell_lines(cell)
    head = ["/* Generated by OLRA; do not edit.",
            f"   Command: {generator}",
            "   No table in this file comes from a shipped library: every table was measured by OLRA.",
            "*/"]
    return "\n".join(head + _block(f'library ("{safe_token(lib.name)}")', body)) + "\n"


def write_library(lib: Library, path: Path | str, generator: str) -> Path:
    """Write lib as Liberty to path, atomically; generator is the command that made it."""
    path = Path(path)
    write_atomic(path, library_text(lib, generator), "Liberty")
    return path
