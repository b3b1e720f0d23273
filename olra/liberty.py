"""Liberty: read the kit's library, interpolate NLDM tables, evaluate cell functions, write OLRA's library.

The kit Liberty is read for its header, its index grids and, for the kit comparison only, its
tables. A table read from the kit carries origin "kit <file>" and write_library refuses it:
no kit table is ever written out.

Units follow the kit header: time ns, capacitance pF, leakage nW, voltage V.
"""
from __future__ import annotations

import itertools
import math
import re
from dataclasses import dataclass, field, fields, replace
from functools import lru_cache
from pathlib import Path

from .errors import OlraError
from .files import write_atomic
from .kit import safe_token

# ---------------------------------------------------------------- parse tree and parser


@dataclass(frozen=True)
class Group:
    """One Liberty group, name (args) { ... }, as parsed."""
    kind: str                                          # library, cell, pin, timing, cell_rise ...
    args: tuple[str, ...]
    where: str                                         # file:line of the group's name
    attrs: dict[str, str] = field(default_factory=dict)              # simple: a : v ;
    complex: tuple[tuple[str, tuple[str, ...]], ...] = ()            # complex: a (v, v) ;
    groups: tuple["Group", ...] = ()


_TOKEN = re.compile(r'''
      (?P<space>(?:[ \t\r\n\f]|\\\r?\n)+)
    | (?P<comment>/\*.*?\*/)
    | (?P<open_comment>/\*)
    | (?P<string>"(?:[^"\\\r\n]|\\\r?\n|\\.)*")
    | (?P<open_string>")
    | (?P<word>[A-Za-z0-9_.+\-\[\]!']+)
    | (?P<punct>[{}():;,])
''', re.S | re.X)


def _tokens(text: str, source: str, pos: int = 0, line: int = 1, end: int | None = None) -> list:
    """Words, strings and punctuation of text[pos:end] as (kind, text, line)."""
    end = len(text) if end is None else end
    out = []
    while pos < end:
        m = _TOKEN.match(text, pos, end)
        if m is None:
            bad = text[pos:end].split(None, 1)[0][:30]
            raise OlraError(f"{source}:{line}: unparsed token {bad!r}")
        kind, tok = m.lastgroup, m.group()
        if kind == "open_comment":
            raise OlraError(f"{source}:{line}: unterminated comment '/*'")
        if kind == "open_string":
            raise OlraError(f"{source}:{line}: unterminated string")
        if kind == "string":
            out.append(("string", re.sub(r'\\\r?\n', "", tok[1:-1]).replace('\\"', '"'), line))
        elif kind in ("word", "punct"):
            out.append((kind, tok, line))
        line += tok.count("\n")
        pos = m.end()
    return out


def _next(toks: list, i: int, source: str, after: str) -> tuple:
    if i >= len(toks):
        raise OlraError(f"{source}: text ends after {after}")
    return toks[i]


def _expect(toks: list, i: int, punct: str, source: str, after: str) -> int:
    kind, tok, line = _next(toks, i, source, after)
    if (kind, tok) != ("punct", punct):
        raise OlraError(f"{source}:{line}: expected '{punct}' after {after}, found {tok!r}")
    return i + 1


def _args(toks: list, i: int, source: str, name: str) -> tuple[tuple[str, ...], int]:
    """Values after '(' up to ')', separated by commas."""
    args: list[str] = []
    while True:
        kind, tok, line = _next(toks, i, source, f"{name}(")
        if (kind, tok) == ("punct", ")") and not args:
            return (), i + 1
        if kind not in ("word", "string"):
            raise OlraError(f"{source}:{line}: unparsed token {tok!r} in {name}(...)")
        args.append(tok)
        kind, tok, line = _next(toks, i + 1, source, f"{name}(")
        if (kind, tok) == ("punct", ")"):
            return tuple(args), i + 2
        if (kind, tok) != ("punct", ","):
            raise OlraError(f"{source}:{line}: expected ',' or ')' in {name}(...), found {tok!r}")
        i += 2


def _statement(toks: list, i: int, source: str, may_end: bool = False) -> tuple[str, object, int]:
    """One attribute or group at toks[i]: ('attr', (name, value)), ('complex', (name, args)) or ('group', Group)."""
    kind, name, line = toks[i]
    if kind != "word":
        raise OlraError(f"{source}:{line}: unparsed token {name!r}")
    kind, tok, at = _next(toks, i + 1, source, name)
    if (kind, tok) == ("punct", ":"):
        vkind, value, vline = _next(toks, i + 2, source, f"{name} :")
        if vkind not in ("word", "string"):
            raise OlraError(f"{source}:{vline}: attribute {name} has no value, found {value!r}")
        return "attr", (name, value), _expect(toks, i + 3, ";", source, f"attribute {name}")
    if (kind, tok) != ("punct", "("):
        raise OlraError(f"{source}:{at}: unparsed token {tok!r} after {name!r}")
    args, i = _args(toks, i + 2, source, name)
    kind, tok, at = _next(toks, i, source, f"{name}(...)")
    if (kind, tok) == ("punct", ";"):
        return "complex", (name, args), i + 1
    if (kind, tok) != ("punct", "{"):
        raise OlraError(f"{source}:{at}: expected ';' or '{{' after {name}(...), found {tok!r}")
    return _body(toks, i + 1, source, name, args, line, may_end)


def _body(toks, i, source, kind, args, line, may_end) -> tuple[str, Group, int]:
    """Statements of a group up to its '}'. may_end: the text may stop inside (the kit header)."""
    attrs: dict[str, str] = {}
    cplx: list = []
    groups: list = []
    while True:
        if i >= len(toks):
            if may_end:
                break
            raise OlraError(f"{source}:{line}: unbalanced braces: group {kind} is not closed")
        if toks[i][:2] == ("punct", "}"):
            i += 1
            break
        what, item, i = _statement(toks, i, source)
        if what == "attr":
            if item[0] in attrs:
                raise OlraError(f"{source}:{toks[i - 1][2]}: attribute {item[0]} given twice in {kind}")
            attrs[item[0]] = item[1]
        elif what == "complex":
            cplx.append(item)
        else:
            groups.append(item)
    return "group", Group(kind, args, f"{source}:{line}", attrs, tuple(cplx), tuple(groups)), i


def parse_liberty(text: str, source: str = "<text>") -> Group:
    """The one top-level group of a Liberty text (a whole library, or one group)."""
    toks = _tokens(text, source)
    if not toks:
        raise OlraError(f"{source}: no Liberty group")
    what, group, i = _statement(toks, 0, source)
    if what != "group":
        raise OlraError(f"{source}:{toks[0][2]}: does not start with a group")
    if i < len(toks):
        raise OlraError(f"{source}:{toks[i][2]}: {toks[i][1]!r} after the end of group {group.kind}"
                        " (unbalanced braces?)")
    return group


def _read_text(path: Path) -> str:
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise OlraError(f"missing Liberty file: {path}") from None
    except (OSError, UnicodeDecodeError) as err:
        raise OlraError(f"cannot read Liberty file {path}: {err}") from None


def read_liberty(path: Path | str) -> Group:
    """Parse a whole Liberty file. For the 12.8 MB kit file use read_kit_header / read_kit_cell."""
    return parse_liberty(_read_text(Path(path)), str(path))


# ---------------------------------------------------------------- attribute access


def _name(group: Group) -> str:
    return f"{group.kind} ({', '.join(group.args)})"


def _attr(group: Group, name: str) -> str:
    try:
        return group.attrs[name]
    except KeyError:
        raise OlraError(f"{group.where}: {_name(group)} has no attribute {name}") from None


def _float(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise OlraError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise OlraError(f"{what}: {text!r} is not a finite number")
    return value


def _num(group: Group, name: str) -> float:
    return _float(_attr(group, name), f"{group.where}: {name}")


def _numbers(text: str, what: str) -> tuple[float, ...]:
    return tuple(_float(v.strip(), what) for v in text.split(","))


def _complex(group: Group, name: str) -> list[tuple[str, ...]]:
    return [args for n, args in group.complex if n == name]


def _one_complex(group: Group, name: str) -> tuple[str, ...]:
    found = _complex(group, name)
    if len(found) != 1:
        raise OlraError(f"{group.where}: {_name(group)} has {len(found)} {name}(...), expected one")
    return found[0]


def _subgroups(group: Group, kind: str) -> list[Group]:
    return [g for g in group.groups if g.kind == kind]


def _subgroup(group: Group, kind: str) -> Group:
    found = _subgroups(group, kind)
    if len(found) != 1:
        raise OlraError(f"{group.where}: {_name(group)} has {len(found)} {kind} groups, expected one")
    return found[0]


# ---------------------------------------------------------------- header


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
    args = _one_complex(lib, "capacitive_load_unit")
    if len(args) != 2:
        raise OlraError(f"{lib.where}: capacitive_load_unit{args} is not (value, unit)")
    return _float(args[0], f"{lib.where}: capacitive_load_unit"), args[1]


def _operating_conditions(lib: Group, name: str) -> OperatingConditions:
    found = [g for g in _subgroups(lib, "operating_conditions") if g.args == (name,)]
    if len(found) != 1:
        raise OlraError(f"{lib.where}: no operating_conditions ({name}) named by default_operating_conditions")
    g = found[0]
    return OperatingConditions(name, _num(g, "voltage"), _num(g, "process"), _num(g, "temperature"),
                               _attr(g, "tree_type"))


def _voltage_map(lib: Group) -> tuple[tuple[str, float], ...]:
    entries = _complex(lib, "voltage_map")
    if not entries or any(len(e) != 2 for e in entries):
        raise OlraError(f"{lib.where}: voltage_map missing or not (name, value)")
    return tuple((n, _float(v, f"{lib.where}: voltage_map {n}")) for n, v in entries)


def header_of(lib: Group) -> Header:
    """The Header of a parsed library group; a missing attribute fails naming it."""
    values: dict[str, object] = {}
    for f in fields(Header):
        if f.type == "str":
            values[f.name] = _attr(lib, f.name)
        elif f.type == "float":
            values[f.name] = _num(lib, f.name)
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


# ---------------------------------------------------------------- the kit file, read in parts

_CELL_START = re.compile(r'^[ \t]*cell[ \t]*\(', re.M)


@lru_cache(maxsize=4)
def _kit_text(path: Path) -> str:
    return _read_text(path)


@lru_cache(maxsize=8)
def _kit_header_group(path: Path) -> Group:
    """The library group parsed up to its first cell group."""
    text = _kit_text(path)
    first = _CELL_START.search(text)
    toks = _tokens(text, str(path), 0, 1, first.start() if first else len(text))
    if not toks or toks[0][:2] != ("word", "library"):
        raise OlraError(f"{path}:1: does not start with a library group")
    return _statement(toks, 0, str(path), may_end=first is not None)[1]


def read_kit_header(path: Path | str) -> Header:
    """The kit library's Header, read from the text before its first cell."""
    return header_of(_kit_header_group(Path(path)))


def kit_template(path: Path | str, name: str = "del_1_7_7") -> tuple[tuple[float, ...], tuple[float, ...]]:
    """index_1, index_2 of the kit's lu_table_template (name). The kit's are placeholders 1..7."""
    lib = _kit_header_group(Path(path))
    found = [g for g in _subgroups(lib, "lu_table_template") if g.args == (name,)]
    if len(found) != 1:
        raise OlraError(f"{path}: no lu_table_template ({name})")
    g = found[0]
    variables = (_attr(g, "variable_1"), _attr(g, "variable_2"))
    if variables != ("input_net_transition", "total_output_net_capacitance"):
        raise OlraError(f"{g.where}: lu_table_template ({name}) has variables {variables}")
    return tuple(_numbers(_one_complex(g, i)[0], f"{g.where}: {i}") for i in ("index_1", "index_2"))


def _kit_cell_group(path: Path, cell: str) -> Group:
    """Find 'cell ("name")' by text search and parse that group only."""
    text = _kit_text(path)
    start = re.search(r'^[ \t]*cell[ \t]*\([ \t]*"?' + re.escape(cell) + r'"?[ \t]*\)', text, re.M)
    if start is None:
        raise OlraError(f"no cell {cell} in {path}")
    following = _CELL_START.search(text, start.end())
    end = following.start() if following else len(text)
    line = text.count("\n", 0, start.start()) + 1
    toks = _tokens(text, str(path), start.start(), line, end)
    what, group, _ = _statement(toks, 0, str(path))
    if what != "group":
        raise OlraError(f"{path}:{line}: cell {cell} is not a group")
    return group


@lru_cache(maxsize=None)
def read_kit_cell(path: Path | str, full_cell_name: str) -> "Cell":
    """One kit cell as a Cell; its tables carry origin 'kit <file>' (for comparison only)."""
    path = Path(path)
    require_olra_units(read_kit_header(path), str(path))
    return cell_of(_kit_cell_group(path, full_cell_name), origin=f"kit {path.name}")


# ---------------------------------------------------------------- NLDM tables


@dataclass(frozen=True)
class Table:
    """values[i][j] at index_1[i] (input_net_transition, ns), index_2[j] (total_output_net_capacitance, pF)."""
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]
    origin: str = field(default="", compare=False)   # "kit <file>" for a table read from the kit

    def __post_init__(self):
        try:
            object.__setattr__(self, "index_1", tuple(float(x) for x in self.index_1))
            object.__setattr__(self, "index_2", tuple(float(x) for x in self.index_2))
            object.__setattr__(self, "values", tuple(tuple(float(v) for v in row) for row in self.values))
        except (TypeError, ValueError) as err:
            raise OlraError(f"table {self.origin}: not numbers: {err}") from None
        check_table(self)


def check_table(table: Table) -> None:
    """At least 2 points per axis, strictly increasing indices, values of shape len(index_1) x len(index_2)."""
    for axis in ("index_1", "index_2"):
        index = getattr(table, axis)
        if len(index) < 2:
            raise OlraError(f"table {table.origin}: {axis} has {len(index)} point(s); NLDM needs 2 or more")
        for k in range(1, len(index)):
            if not index[k] > index[k - 1]:
                raise OlraError(f"table {table.origin}: {axis} not increasing at point {k} "
                                f"({index[k - 1]!r} then {index[k]!r})")
    shape = (len(table.values), {len(row) for row in table.values})
    if shape != (len(table.index_1), {len(table.index_2)}):
        raise OlraError(f"table {table.origin}: values have {shape[0]} rows of {sorted(shape[1])} points; "
                        f"index_1 x index_2 is {len(table.index_1)} x {len(table.index_2)}")
    if not all(math.isfinite(v) for row in table.values for v in row):
        raise OlraError(f"table {table.origin}: a value is not a finite number")


def _interval(index: tuple[float, ...], x: float) -> tuple[int, float]:
    """Interval k (index[k]..index[k+1]) holding x, the edge one outside; and x's fraction in it."""
    k = 0
    while k < len(index) - 2 and x > index[k + 1]:
        k += 1
    return k, (x - index[k]) / (index[k + 1] - index[k])


def interpolate(table: Table, x1: float, x2: float) -> float:
    """NLDM bilinear interpolation at (x1 ns, x2 pF); outside the grid, linear from the edge interval."""
    i, t = _interval(table.index_1, x1)
    j, u = _interval(table.index_2, x2)
    v = table.values
    return ((1 - t) * (1 - u) * v[i][j] + (1 - t) * u * v[i][j + 1]
            + t * (1 - u) * v[i + 1][j] + t * u * v[i + 1][j + 1])


# ---------------------------------------------------------------- boolean functions

_BOOL_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([0-9]+)|([!'&*|+^()]))")


def _bool_tokens(expr: str) -> list[str]:
    toks, pos = [], 0
    while expr[pos:].strip():
        m = _BOOL_TOKEN.match(expr, pos)
        if m is None or (m.group(2) is not None and m.group(2) not in ("0", "1")):
            raise OlraError(f"function '{expr}': cannot read at column {pos + 1}")
        toks.append(m.group(m.lastindex))
        pos = m.end()
    return toks


def _is_operand_start(tok: str) -> bool:
    return tok in ("(", "!") or tok[0].isalnum() or tok[0] == "_"


def _primary(toks, i, expr):
    if i >= len(toks):
        raise OlraError(f"function '{expr}': ends where an operand is expected")
    tok = toks[i]
    if tok == "(":
        node, i = _or(toks, i + 1, expr)
        if i >= len(toks) or toks[i] != ")":
            raise OlraError(f"function '{expr}': missing ')'")
        return node, i + 1
    if tok in ("0", "1"):
        return ("const", tok == "1"), i + 1
    if _is_operand_start(tok) and tok != "!":
        return ("var", tok), i + 1
    raise OlraError(f"function '{expr}': unexpected '{tok}'")


def _unary(toks, i, expr):
    if i < len(toks) and toks[i] == "!":
        node, i = _unary(toks, i + 1, expr)
        return ("not", node), i
    node, i = _primary(toks, i, expr)
    while i < len(toks) and toks[i] == "'":
        node, i = ("not", node), i + 1
    return node, i


def _xor(toks, i, expr):
    node, i = _unary(toks, i, expr)
    while i < len(toks) and toks[i] == "^":
        rhs, i = _unary(toks, i + 1, expr)
        node = ("xor", node, rhs)
    return node, i


def _and(toks, i, expr):
    node, i = _xor(toks, i, expr)
    while i < len(toks) and (toks[i] in ("&", "*") or _is_operand_start(toks[i])):
        i += toks[i] in ("&", "*")
        rhs, i = _xor(toks, i, expr)
        node = ("and", node, rhs)
    return node, i


def _or(toks, i, expr):
    node, i = _and(toks, i, expr)
    while i < len(toks) and toks[i] in ("|", "+"):
        rhs, i = _and(toks, i + 1, expr)
        node = ("or", node, rhs)
    return node, i


@lru_cache(maxsize=None)
def parse_function(expr: str) -> tuple:
    """Liberty function as a tree. Precedence: ! and ' first, then ^, then & * space, then | +."""
    toks = _bool_tokens(expr)
    node, i = _or(toks, 0, expr)
    if i != len(toks):
        raise OlraError(f"function '{expr}': unexpected '{toks[i]}'")
    return node


def _eval(node: tuple, assignment: dict, expr: str) -> bool:
    op = node[0]
    if op == "const":
        return node[1]
    if op == "var":
        if assignment.get(node[1]) not in (0, 1):
            raise OlraError(f"function '{expr}': {node[1]} is not given 0 or 1")
        return bool(assignment[node[1]])
    if op == "not":
        return not _eval(node[1], assignment, expr)
    a, b = _eval(node[1], assignment, expr), _eval(node[2], assignment, expr)
    return {"and": a and b, "or": a or b, "xor": a != b}[op]


def evaluate(expr: str, assignment: dict[str, int]) -> bool:
    """The value of a Liberty function for pin values 0/1."""
    return _eval(parse_function(expr), assignment, expr)


def variables_of(expr: str) -> set[str]:
    def walk(node):
        if node[0] == "var":
            return {node[1]}
        return set().union(*(walk(n) for n in node[1:] if isinstance(n, tuple)))
    return walk(parse_function(expr))


@dataclass(frozen=True)
class SideState:
    side: dict[str, int]   # values of the other inputs
    sense: str             # positive_unate: the output rises when the pin rises; else negative_unate


@dataclass(frozen=True)
class Arcs:
    related_pin: str
    states: tuple[SideState, ...]
    timing_sense: str      # positive_unate, negative_unate, or non_unate when the states disagree


def arcs_of(function: str, pin: str, inputs: list[str]) -> Arcs:
    """The side states of the other inputs in which the output follows pin, each with its sense."""
    inputs = list(inputs)
    unknown = variables_of(function) - set(inputs)
    if pin not in inputs or unknown:
        raise OlraError(f"function '{function}': pin {pin} / variables {sorted(unknown)} not among inputs {inputs}")
    others = [p for p in inputs if p != pin]
    states = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        low, high = evaluate(function, {**side, pin: 0}), evaluate(function, {**side, pin: 1})
        if low != high:
            states.append(SideState(side, "positive_unate" if high else "negative_unate"))
    if not states:
        raise OlraError(f"function '{function}' does not depend on {pin}")
    senses = {s.sense for s in states}
    return Arcs(pin, tuple(states), senses.pop() if len(senses) == 1 else "non_unate")


def when_of(side: dict[str, int]) -> str:
    """The when string of a state: {'A0': 0, 'A1': 1} -> '!A0&A1' ('' for no side input)."""
    return "&".join(name if value else f"!{name}" for name, value in side.items())


# ---------------------------------------------------------------- library dataclasses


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


# ---------------------------------------------------------------- groups to dataclasses

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWERS = ("rise_power", "fall_power")


def _table_of(group: Group, origin: str) -> Table:
    index = [_numbers(_one_complex(group, i)[0], f"{group.where}: {i}") for i in ("index_1", "index_2")]
    rows = [_numbers(row, f"{group.where}: values") for row in _one_complex(group, "values")]
    try:
        return Table(index[0], index[1], tuple(rows), origin or group.where)
    except OlraError as err:
        raise OlraError(f"{group.where}: {group.kind}: {err}") from None


def _timing_of(g: Group, origin: str) -> Timing:
    tables = {k: _table_of(_subgroup(g, k), origin) for k in TABLES}
    return Timing(_attr(g, "related_pin"), _attr(g, "timing_sense"), **tables,
                  when=g.attrs.get("when", ""), timing_type=_attr(g, "timing_type"))


def _power_of(g: Group, origin: str) -> InternalPower:
    tables = {k: _table_of(_subgroup(g, k), origin) for k in POWERS}
    return InternalPower(_attr(g, "related_pin"), **tables, when=g.attrs.get("when", ""))


def _input_of(g: Group) -> InputPin:
    return InputPin(g.args[0], _num(g, "capacitance"), _num(g, "rise_capacitance"), _num(g, "fall_capacitance"),
                    _attr(g, "related_power_pin"), _attr(g, "related_ground_pin"))


def _output_of(g: Group, origin: str) -> OutputPin:
    return OutputPin(g.args[0], _attr(g, "function"), _num(g, "max_capacitance"),
                     tuple(_timing_of(t, origin) for t in _subgroups(g, "timing")),
                     tuple(_power_of(p, origin) for p in _subgroups(g, "internal_power")),
                     _attr(g, "related_power_pin"), _attr(g, "related_ground_pin"))


def cell_of(group: Group, origin: str = "") -> Cell:
    """A parsed cell group as a Cell (input and output pins only; other directions fail)."""
    pins = _subgroups(group, "pin")
    for p in pins:
        if _attr(p, "direction") not in ("input", "output"):
            raise OlraError(f"{p.where}: pin {p.args[0]} direction {p.attrs['direction']} is not handled")
    return Cell(
        name=group.args[0],
        area=_num(group, "area"),
        input_pins=tuple(_input_of(p) for p in pins if p.attrs["direction"] == "input"),
        output_pins=tuple(_output_of(p, origin) for p in pins if p.attrs["direction"] == "output"),
        leakage_power=tuple(Leakage(_attr(g, "when"), _num(g, "value")) for g in _subgroups(group, "leakage_power")),
        cell_leakage_power=_num(group, "cell_leakage_power"),
        pg_pins=tuple(PgPin(g.args[0], _attr(g, "pg_type"), _attr(g, "voltage_name"))
                      for g in _subgroups(group, "pg_pin")))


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
                   tuple(cell_of(g, origin=str(path)) for g in _subgroups(lib, "cell")),
                   _attr(lib, "comment"))


# ---------------------------------------------------------------- corner header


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


# ---------------------------------------------------------------- writer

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
