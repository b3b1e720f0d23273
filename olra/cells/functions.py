"""Cell functions: Liberty boolean expressions, and the arcs and side states they give."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from functools import lru_cache

from ..core.errors import OlraError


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
