"""The committed index grids, olra/grids.toml: one entry an arc (variant, corner, cell, related pin).

`olra refine` (olra/refine.py) writes the file; `olra characterise` builds on it. Each entry carries
a digest of what its grid was refined on (architecture section 4.4): the cell's netlist (the
.subckt text simulated), the model file and its section, the corner's conditions, and for an
extracted variant the Magic scripts that extracted it. A build whose inputs give another digest
fails and names the input that moved, so an extraction change cannot keep a stale grid.
"""
from __future__ import annotations

import hashlib
import json
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import kit
from .errors import OlraError

GRIDS = Path(__file__).parent / "grids.toml"
MAGIC_SCRIPTS = ("load.tcl", "cell.tcl")


def _sha(data: bytes) -> str:
    return "sha256:" + hashlib.sha256(data).hexdigest()


def subckt_text(path: Path, name: str) -> str:
    """The lines of .subckt name through its .ends, trailing blanks cut: the netlist simulated."""
    out, inside = [], False
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not inside and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        if inside:
            out.append(line.rstrip())
            if words and words[0].lower() == ".ends":
                return "\n".join(out) + "\n"
    raise OlraError(f"no complete .subckt {name} in {path}")


def inputs_of(cell: str, variant: str, corner: str, build: Path) -> dict[str, str]:
    """What a grid is refined on, each as a short text or a sha256."""
    from .characterise import netlist_path
    name = kit.full_name(cell)
    c = kit.corner_of(corner)
    models = kit.models_lib()
    out = {"netlist": _sha(subckt_text(netlist_path(cell, variant, build), name).encode()),
           "models": f"{models.relative_to(kit.pdk_root())} {_sha(models.read_bytes())}",
           "section": c.section,
           "corner": f"{c.name} {c.vdd:g} V {c.temp:g} degC"}
    if variant == "plain":
        out["extraction"] = "none: the kit's netlist"
    else:
        scripts = b"".join((Path(__file__).parent / "magic" / s).read_bytes() for s in MAGIC_SCRIPTS)
        out["extraction"] = f"variant {variant}, olra/magic/{{{','.join(MAGIC_SCRIPTS)}}} " \
                            f"{_sha(scripts)}"
    return out


def digest(inputs: dict[str, str]) -> str:
    return _sha(json.dumps(inputs, sort_keys=True).encode())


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
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise OlraError(f"cannot read the grid file {path}: {exc}") from None
    if set(data) - {"grid"}:
        raise OlraError(f"{path}: unknown keys {sorted(set(data) - {'grid'})}; the file is [[grid]]")
    entries = []
    for n, g in enumerate(data.get("grid", [])):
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
              inputs: dict[str, str], path: Path = GRIDS) -> Entry:
    """The committed grid of one arc, refined on exactly these inputs."""
    key = (variant, corner, kit.short_name(cell), pin, output)
    found = [e for e in read(path) if e.key == key]
    name = f"{variant}/{corner}/{key[2]}/{pin}->{output}"
    if not found:
        raise OlraError(f"no committed grid for {name} in {path}: run `make refine`")
    entry = found[0]
    if entry.digest != digest(inputs):
        moved = sorted(k for k in set(inputs) | set(entry.inputs)
                       if inputs.get(k) != entry.inputs.get(k))
        raise OlraError(f"the grid of {name} was refined on other inputs ({', '.join(moved)} "
                        f"differ): run `make refine`")
    return entry


# ---------------------------------------------------------------- writing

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
        return "{" + ", ".join(f"{k} = {_toml_value(x)}" for k, x in v.items()) + "}"
    raise OlraError(f"cannot write {type(v).__name__} to the grid file")


def text(entries: list[Entry], command: str) -> str:
    head = ["# Generated by OLRA; do not edit.",
            f"# Command: {command} (olra/refine.py writes this file; olra/grids.py reads it).",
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
