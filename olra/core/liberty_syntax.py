"""Liberty syntax: the parse tree of a Liberty file and access to its attributes."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import OlraError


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


def tokens(text: str, source: str, pos: int = 0, line: int = 1, end: int | None = None) -> list:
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


def statement(toks: list, i: int, source: str, may_end: bool = False) -> tuple[str, object, int]:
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
        what, item, i = statement(toks, i, source)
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
    toks = tokens(text, source)
    if not toks:
        raise OlraError(f"{source}: no Liberty group")
    what, group, i = statement(toks, 0, source)
    if what != "group":
        raise OlraError(f"{source}:{toks[0][2]}: does not start with a group")
    if i < len(toks):
        raise OlraError(f"{source}:{toks[i][2]}: {toks[i][1]!r} after the end of group {group.kind}"
                        " (unbalanced braces?)")
    return group


def read_text(path: Path) -> str:
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise OlraError(f"missing Liberty file: {path}") from None
    except (OSError, UnicodeDecodeError) as err:
        raise OlraError(f"cannot read Liberty file {path}: {err}") from None


def read_liberty(path: Path | str) -> Group:
    """Parse a whole Liberty file. For the 12.8 MB kit file use read_kit_header / read_kit_cell."""
    return parse_liberty(read_text(Path(path)), str(path))


# ---------------------------------------------------------------- attribute access


def group_name(group: Group) -> str:
    return f"{group.kind} ({', '.join(group.args)})"


def attr(group: Group, name: str) -> str:
    try:
        return group.attrs[name]
    except KeyError:
        raise OlraError(f"{group.where}: {group_name(group)} has no attribute {name}") from None


def to_float(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise OlraError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise OlraError(f"{what}: {text!r} is not a finite number")
    return value


def num(group: Group, name: str) -> float:
    return to_float(attr(group, name), f"{group.where}: {name}")


def numbers(text: str, what: str) -> tuple[float, ...]:
    return tuple(to_float(v.strip(), what) for v in text.split(","))


def complex_attrs(group: Group, name: str) -> list[tuple[str, ...]]:
    return [args for n, args in group.complex if n == name]


def one_complex(group: Group, name: str) -> tuple[str, ...]:
    found = complex_attrs(group, name)
    if len(found) != 1:
        raise OlraError(f"{group.where}: {group_name(group)} has {len(found)} {name}(...), expected one")
    return found[0]


def subgroups(group: Group, kind: str) -> list[Group]:
    return [g for g in group.groups if g.kind == kind]


def subgroup(group: Group, kind: str) -> Group:
    found = subgroups(group, kind)
    if len(found) != 1:
        raise OlraError(f"{group.where}: {group_name(group)} has {len(found)} {kind} groups, expected one")
    return found[0]
