"""Per-arc index grid refinement until every midpoint holds 5 % or 2 ps (README, Method)."""
from __future__ import annotations

import itertools
import json
import math
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from . import characterise, grids, nldm, tables
from ..core import kit
from ..core.corner import Corner
from ..core.errors import OlraError
from ..core.files import csv_text, write_atomic

BOUND = (0.05, 2.0)     # share of the ngspice value, ps
AIM = (0.04, 1.6)
ROUNDS = 3              # rounds that add points
MAX_POINTS = 14         # index points an axis at most
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# Power tables share the grid; their midpoint error is kept, not bounded.
POWER = ("rise_power", "fall_power")
# The fixed sample whose midpoints CI measures again on the committed grids (issue 8).
SAMPLE = (("nand3_2", "c", "tt"),)

Value = Callable[[float, float], dict[str, float]]


def excess(table: float, ngspice: float, limit: tuple[float, float] = BOUND) -> float:
    """|table - ngspice| over the allowed error max(share x |ngspice|, ps); above 1 misses.
    Values in ns."""
    share, ps = limit
    if not (math.isfinite(table) and math.isfinite(ngspice)):
        raise OlraError(f"a midpoint value is not a number ({table}, {ngspice})")
    return abs(table - ngspice) * 1e3 / max(share * abs(ngspice) * 1e3, ps)


def midpoint(a: float, b: float) -> float:
    """The arithmetic midpoint of an interval, to 6 significant digits, so that a grid written
    with it reads back equal; it must lie strictly inside."""
    m = float(f"{0.5 * (a + b):.6g}")
    if not a < m < b:
        raise OlraError(f"the interval {a!r} to {b!r} is too narrow to split at 6 digits")
    return m


def midpoints(index: list[float]) -> list[float]:
    return [midpoint(a, b) for a, b in zip(index, index[1:])]


def fine(index: list[float]) -> list[float]:
    """The index with the midpoint of each interval between its points."""
    out = []
    for a, m in zip(index, midpoints(index)):
        out += [a, m]
    return out + [index[-1]]


@dataclass(frozen=True)
class Midpoint:
    kind: str
    x1: float            # ns
    x2: float            # pF
    i: int               # interval (off the grid in axis 1) or grid line of index_1
    j: int
    off: str             # "1", "2" or "12": the axes in which the point is off the grid
    table: float         # the grid's own table, interpolated (ns, or pJ for power)
    ngspice: float

    def excess(self, limit: tuple[float, float] = BOUND) -> float:
        return excess(self.table, self.ngspice, limit)

    @property
    def error_pct(self) -> float:
        return math.inf if self.ngspice == 0 else (self.table - self.ngspice) / abs(self.ngspice) * 100

    def figures(self) -> dict:
        return {"kind": self.kind, "slew_ns": self.x1, "load_pf": self.x2,
                "table_ps": round(self.table * 1e3, 4), "ngspice_ps": round(self.ngspice * 1e3, 4),
                "error_pct": round(self.error_pct, 3)}


def judge(index_1: list[float], index_2: list[float], value: Value,
          kinds: tuple[str, ...] = TIMING) -> list[Midpoint]:
    """Every midpoint of the grid: the grid's table interpolated there against its measurement."""
    grid_values = {(x1, x2): value(x1, x2) for x1 in index_1 for x2 in index_2}
    tabs = {k: nldm.Table(index_1, index_2,
                             [[grid_values[(x1, x2)][k] for x2 in index_2] for x1 in index_1])
            for k in kinds}
    out = []
    for a, x1 in enumerate(fine(index_1)):
        for b, x2 in enumerate(fine(index_2)):
            if a % 2 == 0 and b % 2 == 0:
                continue
            off = ("1" if a % 2 else "") + ("2" if b % 2 else "")
            measured = value(x1, x2)
            for k in kinds:
                out.append(Midpoint(k, x1, x2, a // 2, b // 2, off,
                                    nldm.interpolate(tabs[k], x1, x2), measured[k]))
    return out


def worst(mids: list[Midpoint], limit: tuple[float, float] = BOUND) -> Midpoint:
    """The midpoint of greatest excess; a tie keeps the first."""
    if not mids:
        raise OlraError("no midpoint to judge")
    best = mids[0]
    for m in mids[1:]:
        if m.excess(limit) > best.excess(limit):
            best = m
    return best


def additions(index_1: list[float], index_2: list[float], mids: list[Midpoint], value: Value,
              limit: tuple[float, float] = AIM) -> tuple[dict[int, float], dict[int, float]]:
    """Intervals of each axis that gain their midpoint, each with the worst excess that asks."""
    add1: dict[int, float] = {}
    add2: dict[int, float] = {}

    def ask(axis: dict[int, float], k: int, ex: float) -> None:
        axis[k] = max(axis.get(k, 0.0), ex)

    for m in mids:
        ex = m.excess(limit)
        if ex <= 1:
            continue
        if m.off == "1":
            ask(add1, m.i, ex)
        elif m.off == "2":
            ask(add2, m.j, ex)
        else:
            # With index_2's midpoint added, the centre is interpolated along axis 1 only.
            along1 = 0.5 * (value(index_1[m.i], m.x2)[m.kind] + value(index_1[m.i + 1], m.x2)[m.kind])
            along2 = 0.5 * (value(m.x1, index_2[m.j])[m.kind] + value(m.x1, index_2[m.j + 1])[m.kind])
            if_2 = excess(along1, m.ngspice, limit)
            if_1 = excess(along2, m.ngspice, limit)
            if min(if_1, if_2) > 1:
                ask(add1, m.i, ex)
                ask(add2, m.j, ex)
            elif if_1 <= if_2:
                ask(add1, m.i, ex)
            else:
                ask(add2, m.j, ex)
    return add1, add2


def grow(index: list[float], asks: dict[int, float], cap: int = MAX_POINTS) -> list[float]:
    """The index with the midpoints of the asked intervals, worst first, up to cap points."""
    room = max(0, cap - len(index))
    chosen = sorted(asks, key=lambda k: (-asks[k], k))[:room]
    mids = midpoints(index)
    return sorted(set(index) | {mids[k] for k in chosen})


# ---------------------------------------------------------------- one cell's refinement

@dataclass
class ArcRun:
    index_1: list[float]
    index_2: list[float]
    rounds: int = 0
    added_1: int = 0
    added_2: int = 0
    done: bool = False
    before: Midpoint | None = None
    after: Midpoint | None = None
    final: list[Midpoint] | None = None


def _value(data: dict, arc: dict, cache: dict) -> Value:
    def value(x1: float, x2: float) -> dict[str, float]:
        if (x1, x2) not in cache:
            raise OlraError(f"{data['cell']} {arc['pin']}: no measurement at ({x1} ns, {x2} pF)")
        return tables.point_values(data, arc, cache[(x1, x2)], f" ({x1:.6g} ns, {x2:.6g} pF)")
    return value


def _data(p: dict, corner: Corner, leakage: list) -> dict:
    th = corner.thresholds
    return {"cell": p["cell"], "vdd": corner.vdd, "thresholds": th.__dict__, "leakage": leakage}


def refine_cell(cell: str, variant: str, corner: Corner, build: Path, run_dir: Path,
                rounds: int = ROUNDS) -> Path:
    """Refine every arc of one cell; write build/refine/<variant>/<corner>/<cell>.json."""
    if rounds < 0:
        raise OlraError("rounds is a count, not negative")
    out_path = build / "refine" / variant / corner.name / f"{kit.full_name(cell)}.json"
    out_path.unlink(missing_ok=True)
    p = characterise.plan(cell, corner)
    inputs = grids.inputs_of(cell, variant, corner, build)
    runs = [ArcRun(list(a["index_1"]), list(a["index_2"])) for a in p["arcs"]]
    caches: list[dict] = [{} for _ in p["arcs"]]
    leakage = None
    cost = {"sessions": 0, "transients": 0, "cpu_s": 0.0, "wall_s": 0.0}
    for r in range(rounds + 1):
        need = [[] if run.done else [pt for pt in itertools.product(fine(run.index_1),
                                                                    fine(run.index_2))
                                     if pt not in cache]
                for run, cache in zip(runs, caches)]
        if any(need) or leakage is None:
            got = characterise.session(cell, corner, variant, build, run_dir, p, need,
                                       leakage=leakage is None)
            for a, pts in enumerate(need):
                caches[a].update(zip(pts, got["arcs"][a]))
            leakage = got["leakage"] if leakage is None else leakage
            cost["sessions"] += 1
            for k in ("transients", "cpu_s", "wall_s"):
                cost[k] += got["cost"][k]
        data = _data(p, corner, leakage)
        for a, (arc, run) in enumerate(zip(p["arcs"], runs)):
            if run.done:
                continue
            value = _value(data, arc, caches[a])
            mids = judge(run.index_1, run.index_2, value)
            if r == 0:
                run.before = worst(mids)
            new_1, new_2 = run.index_1, run.index_2
            if r < rounds:
                add1, add2 = additions(run.index_1, run.index_2, mids, value)
                new_1, new_2 = grow(run.index_1, add1), grow(run.index_2, add2)
            if (new_1, new_2) == (run.index_1, run.index_2):
                run.done, run.after = True, worst(mids)
                run.final = mids + judge(run.index_1, run.index_2, value, POWER)
                continue
            run.added_1 += len(new_1) - len(run.index_1)
            run.added_2 += len(new_2) - len(run.index_2)
            run.index_1, run.index_2, run.rounds = new_1, new_2, run.rounds + 1
    result = {"cell": p["cell"], "variant": variant, "corner": corner.name, "inputs": inputs,
              "digest": grids.digest(inputs), "bound": BOUND, "aim": AIM, "rounds": rounds,
              "max_points": MAX_POINTS, "cost": cost, "arcs": []}
    for arc, run in zip(p["arcs"], runs):
        assert run.done and run.after is not None and run.before is not None and run.final
        result["arcs"].append({
            "related_pin": arc["pin"], "output": arc["output"], "index_1": run.index_1,
            "index_2": run.index_2, "holds": run.after.excess(BOUND) <= 1,
            "figures": {"added_1": run.added_1, "added_2": run.added_2, "rounds": run.rounds,
                        "before": run.before.figures(), "after": run.after.figures()},
            "midpoints": [[m.kind, m.x1, m.x2, m.table, m.ngspice] for m in run.final]})
    return write_atomic(out_path, json.dumps(result, indent=1), "refinement")


def entries_of(path: Path) -> list[grids.Entry]:
    """The grid entries of one refinement result."""
    try:
        data = json.loads(path.read_text())
        arcs = data["arcs"]
        out = [grids.Entry(data["variant"], data["corner"], kit.short_name(data["cell"]),
                           a["related_pin"], a["output"], tuple(a["index_1"]), tuple(a["index_2"]),
                           bool(a["holds"]), data["digest"], data["inputs"], a["figures"])
               for a in arcs]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as exc:
        raise OlraError(f"{path}: not a refinement result ({type(exc).__name__}: {exc})") from None
    if not out:
        raise OlraError(f"{path}: a refinement result with no arc")
    if any(grids.digest(e.inputs) != e.digest for e in out):
        raise OlraError(f"{path}: the digest is not that of its own inputs")
    return out


def report_rows(entries: list[grids.Entry]) -> list[dict]:
    rows = []
    for e in sorted(entries, key=lambda e: e.key):
        f = e.figures
        row = {"variant": e.variant, "corner": e.corner, "cell": e.cell,
               "arc": f"{e.related_pin}->{e.output}", "points_1": len(e.index_1),
               "points_2": len(e.index_2), "added_1": f["added_1"], "added_2": f["added_2"],
               "rounds": f["rounds"]}
        for when in ("before", "after"):
            for k in ("kind", "slew_ns", "load_pf", "table_ps", "ngspice_ps", "error_pct"):
                row[f"{when}_{k}"] = f[when][k]
        row["holds"] = "yes" if e.holds else "no"
        rows.append(row)
    return rows


def write_grids(paths: list[Path], command: str, grid_file: Path = grids.GRIDS,
                build: Path = Path("build")) -> Path:
    """Merge refinement results into the committed grid file; write build/report/refine.csv."""
    new = [e for path in paths for e in entries_of(path)]
    old = grids.read(grid_file) if grid_file.is_file() else []
    merged = grids.merge(old, new)
    write_atomic(grid_file, grids.text(merged, command), "grid file")
    write_atomic(build / "report" / "refine.csv", csv_text(report_rows(merged),
                 "olra refine: each arc's grid, points added and worst midpoint before and after"),
                 "refinement report")
    return grid_file


# ---------------------------------------------------------------- CI's midpoint judgement

def measure_midpoints(cell: str, variant: str, corner: Corner, build: Path, run_dir: Path,
                      pin: str) -> dict:
    """The midpoints of one arc of a built characterisation (committed grids), measured again in
    one session and judged against the bound: {"rows": one row a midpoint and kind, "cost"}."""
    data = tables.load_char(variant, corner.name, cell, build)
    if data.get("grids") != "olra/grids.toml":
        raise OlraError(f"{cell} {variant} {corner}: not characterised on the committed grids")
    p = characterise.plan(cell, corner)
    if [a["pin"] for a in p["arcs"]] != [a["pin"] for a in data["arcs"]]:
        raise OlraError(f"{cell} {variant} {corner}: the built arcs are not the plan's")
    if pin not in [a["pin"] for a in data["arcs"]]:
        raise OlraError(f"{cell} {variant} {corner}: no arc from {pin}")
    need = []
    for arc in data["arcs"]:
        on_grid = set(itertools.product(arc["index_1"], arc["index_2"]))
        need.append([] if arc["pin"] != pin else
                    [pt for pt in itertools.product(fine(arc["index_1"]), fine(arc["index_2"]))
                     if pt not in on_grid])
    got = characterise.session(cell, corner, variant, build, run_dir, p, need, leakage=False)
    rows = []
    for a, arc in enumerate(data["arcs"]):
        if arc["pin"] != pin:
            continue
        cache = dict(zip(need[a], got["arcs"][a]))
        for i, x1 in enumerate(arc["index_1"]):
            for j, x2 in enumerate(arc["index_2"]):
                cache[(x1, x2)] = [arc["points"][s][i][j] for s in range(len(arc["states"]))]
        for m in judge(arc["index_1"], arc["index_2"], _value(data, arc, cache)):
            rows.append({"variant": variant, "corner": corner.name, "cell": kit.short_name(cell),
                         "arc": f"{arc['pin']}->{arc['output']}", "kind": m.kind,
                         "slew_ns": m.x1, "load_pf": m.x2, "table_ps": round(m.table * 1e3, 4),
                         "ngspice_ps": round(m.ngspice * 1e3, 4),
                         "error_pct": round(m.error_pct, 3), "excess": round(m.excess(BOUND), 4)})
    return {"rows": rows, "cost": got["cost"]}


def write_midpoints(rows: list[dict], cell: str, variant: str, corner: str, build: Path) -> Path:
    """build/report/midpoints_<variant>_<corner>_<cell>.csv; fails when a midpoint misses."""
    path = build / "report" / f"midpoints_{variant}_{corner}_{kit.short_name(cell)}.csv"
    write_atomic(path, csv_text(rows, f"olra midpoints: every midpoint of the committed grids of "
                                      f"{cell} {variant} {corner}, measured and judged"),
                 "midpoint report")
    misses = [f"{r['arc']} {r['kind']} {r['error_pct']:+.2f} % ({r['table_ps']} ps against "
              f"{r['ngspice_ps']} ps) at {r['slew_ns']:.6g} ns, {r['load_pf']:.6g} pF"
              for r in rows if r["excess"] > 1]
    if misses:
        raise OlraError(f"{cell} {variant} {corner}: {len(misses)} midpoints miss 5 % or 2 ps "
                        f"({path}): " + "; ".join(misses[:5]))
    return path
