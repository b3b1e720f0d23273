"""The committed index grids of olra/grids.toml, one entry an arc, and their digests."""
from __future__ import annotations

import hashlib
import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .extract import netlist_path
from .netlist import read_netlist
from ..core import kit
from ..core.corner import Corner
from ..core.errors import OlraError
from ..core.files import PACKAGE, read_toml_tables

GRIDS = PACKAGE / "grids.toml"
# The digest covers the netlist's topology only. Each net's total R and C is compared within
# VALUE_TOL instead, because Magic's extresist prints some rnode C a unit apart in the sixth
# digit from one run to the next (46.1663 against 46.1662 aF on nand3_2's Y).
VALUE_TOL = 1e-4
MAGIC_SCRIPTS = ("load.tcl", "cell.tcl")


def _sha(data: bytes) -> str:
    return "sha256:" + hashlib.sha256(data).hexdigest()


def netlist_parts(path: Path, name: str) -> tuple[str, dict[str, list[float]]]:
    """The netlist's topology digest, and each net's [total C in fF, total R in ohm]."""
    net = read_netlist(path, name)
    lines = [" ".join([".subckt", net.name, *net.ports])]
    lines += sorted(" ".join([*d.nodes, d.model, d.params]) for d in net.devices)
    lines += sorted("R " + " ".join(sorted((r.a, r.b))) for r in net.resistors)
    lines += sorted("C " + " ".join(sorted((c.a, c.b))) for c in net.capacitors)
    c_ff = {n: v * 1e15 for n, v in net.c_by_net().items()}
    r_ohm = net.r_by_net()
    values = {n: [float(f"{c_ff.get(n, 0.0):.9g}"), float(f"{r_ohm.get(n, 0.0):.9g}")]
              for n in sorted(set(c_ff) | set(r_ohm))}
    return _sha("\n".join(lines).encode()), values


def values_moved(ours: dict[str, list[float]], theirs: dict[str, list[float]],
                 tol: float = VALUE_TOL) -> list[str]:
    """Nets whose total C or R differs by more than tol (relative), or that only one side has."""
    moved = []
    for n in sorted(set(ours) | set(theirs)):
        if n not in ours or n not in theirs:
            moved.append(f"net {n} only in one netlist")
            continue
        for what, a, b in zip(("C", "R"), ours[n], theirs[n]):
            if abs(a - b) > tol * max(abs(a), abs(b)):
                moved.append(f"{what} of net {n} {b:.6g} -> {a:.6g}")
    return moved


def inputs_of(cell: str, variant: str, corner: Corner, build: Path) -> dict:
    """What a grid is refined on: short texts and sha256s, and the nets' R and C ("values")."""
    name = kit.full_name(cell)
    models = kit.models_lib()
    topology, values = netlist_parts(netlist_path(cell, variant, build), name)
    out = {"netlist": topology, "values": values,
           "models": f"{models.relative_to(kit.pdk_root())} {_sha(models.read_bytes())}",
           "section": corner.section,
           "corner": f"{corner.name} {corner.vdd:g} V {corner.temp:g} degC"}
    if variant == "plain":
        out["extraction"] = "none: the kit's netlist"
    else:
        scripts = b"".join((PACKAGE / "magic" / s).read_bytes() for s in MAGIC_SCRIPTS)
        out["extraction"] = f"variant {variant}, olra/magic/{{{','.join(MAGIC_SCRIPTS)}}} " \
                            f"{_sha(scripts)}"
    return out


def digest(inputs: dict) -> str:
    """The sha256 of every input but the nets' values, which are compared within VALUE_TOL."""
    return _sha(json.dumps({k: v for k, v in inputs.items() if k != "values"},
                           sort_keys=True).encode())


@dataclass(frozen=True)
class Entry:
    variant: str
    corner: str
    cell: str           # short name
    related_pin: str
    output: str
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    holds: bool          # every midpoint of the final grid holds the bound
    digest: str
    inputs: dict = field(default_factory=dict, compare=False)
    figures: dict = field(default_factory=dict, compare=False)  # added, rounds, before, after

    @property
    def key(self) -> tuple[str, str, str, str, str]:
        return (self.variant, self.corner, self.cell, self.related_pin, self.output)

    @property
    def name(self) -> str:
        return f"{self.variant}/{self.corner}/{self.cell}/{self.related_pin}->{self.output}"


_KEYS = {"variant", "corner", "cell", "related_pin", "output", "index_1", "index_2", "holds",
         "digest", "inputs", "figures"}


def _index(value, where: str) -> tuple[float, ...]:
    if (not isinstance(value, list) or len(value) < 2
            or not all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in value)):
        raise OlraError(f"{where}: an index is a list of two or more numbers")
    out = tuple(float(x) for x in value)
    if not all(math.isfinite(x) and x > 0 for x in out) or any(b <= a for a, b in zip(out, out[1:])):
        raise OlraError(f"{where}: an index rises strictly through positive numbers, not {list(out)}")
    return out


def read(path: Path = GRIDS) -> list[Entry]:
    entries = []
    for n, g in enumerate(read_toml_tables(path, "grid", "grid file")):
        where = f"{path} grid {n + 1}"
        if not isinstance(g, dict) or set(g) != _KEYS:
            raise OlraError(f"{where}: keys {sorted(_KEYS)}, not "
                            f"{sorted(g) if isinstance(g, dict) else g!r}")
        for k in ("variant", "corner", "cell", "related_pin", "output", "digest"):
            if not isinstance(g[k], str) or not g[k]:
                raise OlraError(f"{where}: {k} is a text")
        if not isinstance(g["holds"], bool):
            raise OlraError(f"{where}: holds is true or false")
        entries.append(Entry(g["variant"], g["corner"], kit.short_name(g["cell"]),
                             g["related_pin"], g["output"],
                             _index(g["index_1"], f"{where} index_1"),
                             _index(g["index_2"], f"{where} index_2"), g["holds"], g["digest"],
                             dict(g["inputs"]), dict(g["figures"])))
        if digest(entries[-1].inputs) != entries[-1].digest:
            raise OlraError(f"{where}: the digest is not that of its own inputs")
    keys = [e.key for e in entries]
    if len(set(keys)) != len(keys):
        raise OlraError(f"{path}: an arc has two grids")
    return entries


def committed(variant: str, corner: str, cell: str, pin: str, output: str,
              inputs: dict, path: Path = GRIDS) -> Entry:
    """The committed grid of one arc, refined on exactly these inputs."""
    key = (variant, corner, kit.short_name(cell), pin, output)
    found = [e for e in read(path) if e.key == key]
    name = f"{variant}/{corner}/{key[2]}/{pin}->{output}"
    if not found:
        raise OlraError(f"no committed grid for {name} in {path}: run `make refine`")
    entry = found[0]
    if entry.digest != digest(inputs):
        moved = sorted(k for k in set(inputs) | set(entry.inputs)
                       if k != "values" and inputs.get(k) != entry.inputs.get(k))
        raise OlraError(f"the grid of {name} was refined on other inputs ({', '.join(moved)} "
                        f"differ): run `make refine`")
    moved = values_moved(inputs.get("values", {}), entry.inputs.get("values", {}))
    if moved:
        raise OlraError(f"the grid of {name} was refined on other inputs (netlist values differ "
                        f"by more than {VALUE_TOL:g}: {'; '.join(moved[:3])}): run `make refine`")
    return entry


# ---------------------------------------------------------------- writing

def _toml_key(k: str) -> str:
    return k if re.fullmatch(r"[A-Za-z0-9_-]+", k) else _toml_value(str(k))


def _toml_value(v) -> str:
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, (int, float)):
        if isinstance(v, float) and not math.isfinite(v):
            raise OlraError(f"cannot write {v!r} to the grid file")
        return repr(v)
    if isinstance(v, str):
        if any(ch in v for ch in '"\\\n'):
            raise OlraError(f"cannot write {v!r} to the grid file")
        return f'"{v}"'
    if isinstance(v, (list, tuple)):
        return "[" + ", ".join(_toml_value(x) for x in v) + "]"
    if isinstance(v, dict):
        return "{" + ", ".join(f"{_toml_key(k)} = {_toml_value(x)}" for k, x in v.items()) + "}"
    raise OlraError(f"cannot write {type(v).__name__} to the grid file")


def text(entries: list[Entry], command: str) -> str:
    head = ["# Generated by OLRA; do not edit.",
            f"# Command: {command} (olra/cells/refine.py writes this file; olra/cells/grids.py reads it).",
            "# One [[grid]] an arc: the index grid that its tables are written on, refined until",
            "# every midpoint holds 5 % or 2 ps (architecture section 4.4), with the digest of",
            "# what it was refined on. figures: index points added on each axis, rounds run,",
            "# and the worst midpoint of the kit's grid (before) and of this grid (after)."]
    lines = list(head)
    for e in sorted(entries, key=lambda e: e.key):
        lines += ["", "[[grid]]"]
        for k in ("variant", "corner", "cell", "related_pin", "output", "index_1", "index_2",
                  "holds", "digest"):
            lines.append(f"{k} = {_toml_value(getattr(e, k))}")
        lines.append(f"inputs = {_toml_value(e.inputs)}")
        lines.append(f"figures = {_toml_value(e.figures)}")
    return "\n".join(lines) + "\n"


def merge(old: list[Entry], new: list[Entry]) -> list[Entry]:
    """The new entries replace the old ones of the same arc; the rest are kept."""
    keys = {e.key for e in new}
    return [e for e in old if e.key not in keys] + list(new)
