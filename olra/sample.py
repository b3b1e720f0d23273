"""CI's committed sample (olra/sample.toml) and the 2-core time it projects for `.ci/run`."""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .cells.delivered import CORNERS, VARIANTS
from .core.errors import OlraError
from .core.names import CELLS, LAYERS

LIST = Path(__file__).parent / "sample.toml"
SETS = ("ci", "release")
TOP_KEYS = ("cores", "budget_min", "part")
COMMON_KEYS = ("name", "set", "kind", "run")
# session: a characterisation; chain: a chain session (t_int, and L_d on its layers); fixed: a
# step's 2-core wall time; overrun: a session step's measured wall time less its projection on
# 2 cores (its last sessions run alone)
KIND_KEYS = {"session": ("cell", "variant", "corner", "transients", "cpu_s_per_transient"),
             "chain": ("cell", "variant", "corner", "layers", "transients",
                       "cpu_s_per_transient"),
             "fixed": ("wall_s",),
             "overrun": ("step", "wall_s")}
SESSION_KINDS = ("session", "chain")


@dataclass(frozen=True)
class Part:
    name: str
    set: str
    kind: str
    run: str
    reason: str = ""
    cell: str = ""
    variant: str = ""
    corner: str = ""
    transients: int = 0
    cpu_s_per_transient: float = 0.0
    wall_s: float = 0.0
    layers: tuple = ()
    step: str = ""


@dataclass(frozen=True)
class Sample:
    cores: int
    budget_min: float
    parts: list[Part]


def _number(value, where: str, whole: bool = False) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise OlraError(f"{where} is not a number ({value!r})")
    if whole and not isinstance(value, int):
        raise OlraError(f"{where} is not a whole number ({value!r})")
    if value < 0:
        raise OlraError(f"{where} is negative ({value!r})")
    return value


def _text(value, where: str) -> str:
    if not isinstance(value, str) or not value.strip():
        raise OlraError(f"{where} is not a string ({value!r})")
    return value


def _part(entry, path: Path) -> Part:
    if not isinstance(entry, dict):
        raise OlraError(f"{path}: 'part' is a list of tables ([[part]])")
    name = _text(entry.get("name"), f"{path}: the name of a part")
    where = f"{path}: part {name}"
    if entry.get("set") not in SETS:
        raise OlraError(f"{where}: set {entry.get('set')!r} is not one of {', '.join(SETS)}")
    if entry.get("kind") not in tuple(KIND_KEYS):
        raise OlraError(f"{where}: kind {entry.get('kind')!r} is not one of {', '.join(KIND_KEYS)}")

    # a part moved to the release carries the reason, CI's own parts none
    wanted = set(COMMON_KEYS) | set(KIND_KEYS[entry["kind"]])
    if entry["set"] == "release":
        wanted.add("reason")
    missing, unknown = wanted - set(entry), set(entry) - wanted
    if missing:
        raise OlraError(f"{where} has no {', '.join(sorted(missing))}")
    if unknown:
        raise OlraError(f"{where}: unknown keys {', '.join(sorted(unknown))} "
                        f"(a {entry['set']} {entry['kind']} has {', '.join(sorted(wanted))})")

    values = {key: _text(entry[key], f"{where}: {key}")
              for key in ("name", "set", "kind", "run", "reason") if key in entry}
    if entry["kind"] in SESSION_KINDS:
        for key in ("cell", "variant", "corner"):
            values[key] = _text(entry[key], f"{where}: {key}")
        if values["cell"] not in CELLS:
            raise OlraError(f"{where}: unknown cell '{values['cell']}'; OLRA's cells are "
                            f"{', '.join(CELLS)}")
        if values["variant"] not in VARIANTS or values["corner"] not in CORNERS:
            raise OlraError(f"{where}: unknown session {values['variant']}/{values['corner']}; "
                            f"variants {', '.join(VARIANTS)}, corners {', '.join(CORNERS)}")
        values["transients"] = _number(entry["transients"], f"{where}: transients", whole=True)
        values["cpu_s_per_transient"] = _number(entry["cpu_s_per_transient"],
                                                f"{where}: cpu_s_per_transient")
        if entry["kind"] == "chain":
            layers = entry["layers"]
            if not isinstance(layers, list) or not all(l in LAYERS for l in layers) \
                    or len(set(layers)) != len(layers):
                raise OlraError(f"{where}: layers is a list of distinct routing layers "
                                f"({', '.join(LAYERS)}), not {layers!r}")
            values["layers"] = tuple(layers)
    else:
        values["wall_s"] = _number(entry["wall_s"], f"{where}: wall_s")
        if entry["kind"] == "overrun":
            if entry["step"] not in SESSION_KINDS:
                raise OlraError(f"{where}: step {entry['step']!r} is not one of "
                                f"{', '.join(SESSION_KINDS)}")
            values["step"] = entry["step"]
    return Part(**values)


def read(path: Path = LIST) -> Sample:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise OlraError(f"cannot read the CI sample list {path}: {exc}") from None
    unknown = set(data) - set(TOP_KEYS)
    missing = set(TOP_KEYS) - set(data)
    if unknown:
        raise OlraError(f"{path}: unknown keys {', '.join(sorted(unknown))}; the list holds "
                        f"{', '.join(TOP_KEYS)}")
    if missing:
        raise OlraError(f"{path} has no {', '.join(sorted(missing))}")

    cores = _number(data["cores"], f"{path}: cores", whole=True)
    if cores == 0:
        raise OlraError(f"{path}: cores is 0")
    budget = _number(data["budget_min"], f"{path}: budget_min")
    if not isinstance(data["part"], list):
        raise OlraError(f"{path}: 'part' is a list of tables ([[part]])")
    parts = [_part(entry, path) for entry in data["part"]]

    names = [part.name for part in parts]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise OlraError(f"{path}: parts named twice: {', '.join(twice)}")
    return Sample(cores, budget, parts)


def parts(path: Path = LIST) -> list[Part]:
    return read(path).parts


def project_minutes(parts: list[Part], cores: int) -> float:
    """Each kind of session is a step of its own whose sessions share `cores` workers, so the
    step takes its CPU over the cores, or its longest session where that is more, and its
    measured overrun; fixed parts add their 2-core wall time."""
    if cores <= 0:
        raise OlraError(f"cannot project on {cores} cores")
    ci = [part for part in parts if part.set == "ci"]
    steps = 0.0
    for kind in SESSION_KINDS:
        cpu = [part.transients * part.cpu_s_per_transient for part in ci if part.kind == kind]
        if cpu:
            steps += max(math.fsum(cpu) / cores, max(cpu))
    wall = math.fsum(part.wall_s for part in ci if part.kind in ("fixed", "overrun"))
    return (steps + wall) / 60


def check(path: Path = LIST) -> float:
    """The projected minutes of CI's sample; past the list's budget it fails."""
    sample = read(path)
    minutes = project_minutes(sample.parts, sample.cores)
    if minutes > sample.budget_min:
        raise OlraError(f"{path}: CI's sample projects {minutes:.2f} min on {sample.cores} cores, "
                        f"past the budget of {sample.budget_min} min; move the next part to the "
                        f"release with its measured cost as the reason")
    return minutes


def cells(set_name: str, path: Path = LIST) -> tuple[str, ...]:
    """Short names of the cells a set builds, in the order of CELLS. The release builds every
    cell of either set."""
    if set_name not in SETS:
        raise OlraError(f"unknown set '{set_name}'; the sample list's sets are {', '.join(SETS)}")
    sets = SETS if set_name == "release" else (set_name,)
    built = {part.cell for part in parts(path) if part.kind == "session" and part.set in sets}
    if not built:
        raise OlraError(f"{path}: no session of set {set_name}, so it builds no cell")
    return tuple(cell for cell in CELLS if cell in built)


def chains(set_name: str, path: Path = LIST) -> list[Part]:
    """The chain sessions of a set, in list order; each one's cell must be characterised in
    that set (a session part)."""
    if set_name not in SETS:
        raise OlraError(f"unknown set '{set_name}'; the sample list's sets are {', '.join(SETS)}")
    found = [part for part in parts(path) if part.kind == "chain" and part.set == set_name]
    built = {(p.cell, p.variant, p.corner) for p in parts(path) if p.kind == "session"}
    for part in found:
        if (part.cell, part.variant, part.corner) not in built:
            raise OlraError(f"{path}: chain part {part.name}: no characterisation of "
                            f"{part.cell} {part.variant} {part.corner} in the list")
    return found


def cost_s(kind: str, cell: str, variant: str, corner: str, path: Path = LIST) -> float:
    """The listed ngspice CPU seconds of a session or chain part, or 0 where none is listed."""
    for part in parts(path):
        if (part.kind, part.cell, part.variant, part.corner) == (kind, cell, variant, corner):
            return part.transients * part.cpu_s_per_transient
    return 0.0
