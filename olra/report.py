"""olra report: build/report/report.md and its error histograms, from what a build holds."""
from __future__ import annotations

import bisect
import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import sample
from .cells import delivered
from .core.errors import OlraError
from .core.files import read_json, read_rows, row_number, write_atomic
from .wires import reduce, scope

REPORT = "report.md"
ROOT = Path(__file__).parent.parent
PENDING = ROOT / "signoff" / "pending"
# Liberty against ngspice: 5 % of the reference or 2 ps, whichever is larger
ARC_SHARE = 0.05
ARC_FLOOR_PS = 2.0
WAYS = {"kit_layer": "kit, techlef", "setrc": "kit, setRC.tcl", "olra": "OLRA, fitted"}
BINS_PER_BOUND = 5
# the histograms run to this many bounds either side; points past it are counted in the title
REACH = 4
# the signoff configurations whose arcs and reference figures the report draws, by build set
SIGNOFF = {"ci": ("cells-rc", "cells-c", "plain"),
           "release": ("cells-release-rc", "cells-release-c", "plain-release")}
SETS = tuple(SIGNOFF)
# what only CI builds: the midpoint sample, the wire check and the path
CI_ONLY = ("midpoints", "wires", "path")
# the wire rows' bounds, delay and slew, by model (architecture section 5)
WIRE_BOUNDS = {"pi3": (3.0, 5.0), "pi1": (5.0, 5.0), "elmore": (5.0, 5.0)}


@dataclass(frozen=True)
class Errors:
    """One histogram: signed errors (%) against a bound, and where they come from."""
    name: str
    title: str
    values: tuple[float, ...]
    bound_pct: float
    bound: str
    source: str


# histograms

def bins(values, bound: float, per_bound: int = BINS_PER_BOUND,
         reach: int = REACH) -> tuple[list[float], list[int], int, int]:
    """Edges at multiples of bound / per_bound out to reach times the bound, the count in each
    bin, and the counts below and above that range. The bins close towards zero, (a, b] above
    it and [a, b) below, so a value on the bound falls inside it; zero goes to the first bin
    above."""
    values = [float(v) for v in values]
    if not values:
        raise OlraError("no value to bin")
    if not (math.isfinite(bound) and bound > 0):
        raise OlraError(f"bound {bound} is not positive")
    bad = [v for v in values if not math.isfinite(v)]
    if bad:
        raise OlraError(f"{len(bad)} values are not finite ({bad[0]})")
    k = per_bound * reach
    edges = [bound * j / per_bound for j in range(-k, k + 1)]
    for j in range(-reach, reach + 1):
        edges[k + j * per_bound] = j * bound
    counts = [0] * (2 * k)
    below = above = 0
    for v in values:
        if v > edges[-1]:
            above += 1
        elif v < edges[0]:
            below += 1
        elif v > 0:
            counts[bisect.bisect_left(edges, v) - 1] += 1
        elif v < 0:
            counts[bisect.bisect_right(edges, v) - 1] += 1
        else:
            counts[k] += 1
    return edges, counts, below, above


def inside(values, bound: float) -> int:
    return sum(abs(v) <= bound for v in values)


def title(errors: Errors) -> str:
    """The set's title with its point count and the points past the axis."""
    _, _, below, above = bins(errors.values, errors.bound_pct)
    past = f", {below} below and {above} above the axis" if below or above else ""
    return f"{errors.title} ({len(errors.values)} points{past})"


def draw(errors: Errors, folder: Path) -> Path:
    """One PNG: the histogram, the bound at both signs, the point count in the title."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    edges, counts, _, _ = bins(errors.values, errors.bound_pct)
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.bar(edges[:-1], counts, width=[b - a for a, b in zip(edges, edges[1:])], align="edge",
           color="#4c72b0", edgecolor="white", linewidth=0.5)
    for x in (-errors.bound_pct, errors.bound_pct):
        ax.axvline(x, color="#c44e52", linestyle="--", linewidth=1.2)
    ax.set_title(title(errors), fontsize=9)
    unit = "share of the bound" if errors.bound_pct == 1.0 else "%"
    ax.set_xlabel(f"error, {unit} (bound {errors.bound_pct:g}: {errors.bound})\n"
                  f"{errors.source}", fontsize=8)
    ax.set_ylabel("points")
    fig.tight_layout()
    out = Path(folder) / f"hist_{errors.name}.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    plt.close(fig)
    return out


# the error sets

def _signoff(build: Path, name: str) -> dict:
    path = Path(build) / "signoff" / name / "report.json"
    data = read_json(path, f"missing {path} (run signoff run for {name})")
    if not isinstance(data, dict) or not isinstance(data.get("checks"), dict):
        raise OlraError(f"{path}: no checks")
    return data


def midpoint_errors(build: Path) -> Errors:
    files = sorted((Path(build) / "report").glob("midpoints_*.csv"))
    if not files:
        raise OlraError(f"no midpoints_*.csv under {Path(build) / 'report'} (run olra midpoints)")
    values = []
    for f in files:
        for r in read_rows(f, "olra midpoints"):
            values.append(tolerance_share(row_number(r, "table_ps", str(f)),
                                          row_number(r, "ngspice_ps", str(f))))
    return Errors("liberty_midpoints", "Liberty against ngspice at the committed sample's "
                  "midpoints", tuple(values), 1.0, "5 % or 2 ps, as a share",
                  ", ".join(f"build/report/{f.name}" for f in files) + " (olra midpoints)")


def tolerance_share(table_ps: float, reference_ps: float) -> float:
    """(table - reference) over the larger of 5 % of the reference and 2 ps: within the
    bound at magnitude 1 or less."""
    if not reference_ps > 0:
        raise OlraError(f"reference {reference_ps} ps is not positive")
    return (table_ps - reference_ps) / max(ARC_SHARE * reference_ps, ARC_FLOOR_PS)


def arc_errors(build: Path, name: str) -> Errors:
    """Each delay and slew item of signoff's arcs check as a share of its tolerance. A delay is
    set against the slowest of the states ngspice ran, a slew against the nearer end of their
    span (none where the table lies inside it)."""
    arcs = _signoff(build, name)["checks"].get("arcs")
    if not isinstance(arcs, dict) or not isinstance(arcs.get("items"), list):
        raise OlraError(f"build/signoff/{name}/report.json: no arcs section")
    values = []
    for item in arcs["items"]:
        if "table_ps" not in item:
            continue
        spice = item.get("ngspice_ps")
        spice = spice if isinstance(spice, list) else [spice]
        try:
            table = float(item["table_ps"])
            spice = [float(x) for x in spice]
        except (TypeError, ValueError):
            raise OlraError(f"build/signoff/{name}/report.json: item {item.get('name')} has no "
                            f"table and ngspice figures") from None
        if not spice or not all(math.isfinite(x) and x > 0 for x in spice):
            raise OlraError(f"build/signoff/{name}/report.json: item {item.get('name')} has "
                            f"ngspice {spice} ps")
        if "/delay/" in str(item.get("name")):
            reference = max(spice)
        else:
            reference = min(max(table, min(spice)), max(spice))
        values.append(tolerance_share(table, reference) if reference != table else 0.0)
    return Errors(f"liberty_signoff_{name}", f"Liberty against ngspice at signoff's points, "
                  f"{name}", tuple(values), 1.0, "5 % or 2 ps, as a share",
                  f"build/signoff/{name}/report.json (signoff arcs)")


def kit_errors(build: Path, name: str, corner: str = "tt") -> Errors:
    path = Path(build) / "signoff" / name / "models" / f"reference.{corner}.csv"
    rows = read_rows(path, f"signoff run for {name}")
    values = []
    for r in rows:
        own, kit = row_number(r, "own_ps", str(path)), row_number(r, "kit_ps", str(path))
        if not kit > 0:
            raise OlraError(f"{path}: kit_ps {kit}")
        values.append((own / kit - 1) * 100)
    bound = 25.0 if name.startswith("plain") else 10.0
    return Errors(f"kit_tables_{name}", f"Liberty against the kit's tt tables, {name}",
                  tuple(values), bound, "on the median",
                  f"build/signoff/{name}/models/reference.{corner}.csv (signoff reference)")


def wire_errors(build: Path, model: str, kind: str, scope_list: Path = scope.LIST) -> Errors:
    """A model's delay or slew error at every judged length, over layers, drivers and edges."""
    path = Path(build) / "report" / "wires.csv"
    rows = read_rows(path, "olra wires")
    key = {"delay": "delay_error_pct", "slew": "slew_error_pct"}[kind]
    values = []
    for r in rows:
        if r.get("model") != model:
            continue
        pair = scope.pair(model, r["layer"], scope_list)
        if pair is not None and pair.allows(row_number(r, "length_um", str(path))):
            values.append(row_number(r, key, str(path)))
    bound = WIRE_BOUNDS[model][0 if kind == "delay" else 1]
    return Errors(f"wires_{model}_{kind}", f"{model} {kind} against the 100-segment wire, "
                  f"judged lengths, six layers", tuple(values), bound, "each layer",
                  "build/report/wires.csv (olra wires)")


def intrinsic_errors(build: Path, against: str) -> Errors:
    path = Path(build) / "report" / "intrinsic.csv"
    rows = [r for r in read_rows(path, "olra intrinsic") if r.get("gated") == "yes"
            and r.get("delivered") == "yes"]
    key = {"self": "self_error_pct", "kit": "kit_error_pct"}[against]
    values = tuple(row_number(r, key, str(path)) for r in rows)
    if against == "self":
        return Errors("intrinsic_self", "Intrinsic delay against OLRA's Liberty, delivered "
                      "cells", values, 5.0, "each pin and edge",
                      "build/report/intrinsic.csv (olra intrinsic)")
    return Errors("intrinsic_kit", "Intrinsic delay against the kit's Liberty, delivered cells",
                  values, 10.0, "on the median", "build/report/intrinsic.csv (olra intrinsic)")


def path_errors(build: Path, kind: str) -> Errors:
    path = Path(build) / "report" / "path_stages.csv"
    key = {"delay": "incr_error_pct", "slew": "slew_error_pct"}[kind]
    rows = read_rows(path, "olra path")
    values = tuple(row_number(r, key, str(path)) for r in rows
                   if r.get(key) not in ("", None) and r.get("pin") != "u0/A")
    return Errors(f"path_stages_{kind}", f"Path stage by stage, {kind}, OpenSTA against ngspice",
                  values, 10.0, "on the whole path", "build/report/path_stages.csv (olra path)")


def error_sets(build: Path, set_name: str = "ci") -> list[Errors]:
    """Every histogram of a build set; the release builds none of CI_ONLY's."""
    if set_name not in SETS:
        raise OlraError(f"build set {set_name} is not one of {', '.join(SETS)}")
    ci = set_name == "ci"
    sets = [midpoint_errors(build)] if ci else []
    sets += [arc_errors(build, name) for name in SIGNOFF[set_name]]
    sets += [kit_errors(build, name) for name in SIGNOFF[set_name]]
    if ci:
        sets += [wire_errors(build, model, kind) for model in reduce.MODELS
                 for kind in ("delay", "slew")]
    sets += [intrinsic_errors(build, "self"), intrinsic_errors(build, "kit")]
    if ci:
        sets += [path_errors(build, "delay"), path_errors(build, "slew")]
    require_points(sets)
    return sets


def require_points(sets: list[Errors]) -> None:
    empty = [e.name for e in sets if not e.values]
    if empty:
        raise OlraError(f"no points for {', '.join(empty)}")


# tables

def _table(header: list[str], rows: list[list[str]]) -> list[str]:
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(row) + " |" for row in rows]
    return out


def _um(x: str) -> str:
    return f"{float(x):,.0f}" if x not in ("", None) else "not run"


def answer(build: Path) -> list[str]:
    """L_d, L_x and L_s of each cell and layer for each delivered pair, with the reach."""
    path = Path(build) / "report" / "reach.csv"
    rows = read_rows(path, "olra reach")
    lines = []
    for variant, corner in delivered.pairs():
        mine = [r for r in rows if (r["variant"], r["corner"]) == (variant, corner)]
        if not mine:
            lines += [f"**{variant}, {corner}:** no drive distance in this build.", ""]
            continue
        table = []
        for r in mine:
            flags = [f"{name} past {r[key]}" for name, key in (("L_x", "l_x_past"),
                                                                 ("L_s", "l_s_past"))
                     if r.get(key) not in ("no", "", None)]
            table.append([r["cell"], r["layer"], _um(r["l_d_um"]), _um(r["l_x_um"]),
                          _um(r["l_s_um"]), f"{float(r['reach_mm']):.2f}",
                          "; ".join(flags) or "none"])
        lines += [f"**{variant}, {corner}** (`build/report/reach.csv`, olra drive and olra "
                  f"reach):", ""]
        lines += _table(["cell", "layer", "L_d (um)", "L_x (um)", "L_s (um)", "reach (mm)",
                         "flags"], table)
        lines.append("")
    return lines


def layer_table(build: Path) -> list[str]:
    path = Path(build) / "report" / "layers.csv"
    rows = read_rows(path, "olra layers")
    table = []
    for r in rows:
        table.append([r["layer"], f"{float(r['r_fit_ohm_per_um']):.4g}",
                      f"{float(r['r_kit_ohm_per_um']):.4g}", f"{float(r['r_setrc_ohm_per_um']):.4g}",
                      f"{float(r['layer_r_pct']):.3f}", f"{float(r['c_fit_ff_per_um']):.4g}",
                      f"{float(r['c_kit_ff_per_um']):.4g}", f"{float(r['c_setrc_ff_per_um']):.4g}",
                      f"{float(r['layer_c_pct']):.3f}",
                      f"{float(r['c_empirical_error_pct']):+.1f}"])
    return _table(["layer", "r fit (ohm/um)", "r techlef", "r setRC", "r error (%)",
                   "c fit (fF/um)", "c techlef", "c setRC", "c error (%)",
                   "empirical c error (%)"], table)


def peer_table(build: Path) -> list[str]:
    """The Resizer's lengths beside OLRA's L_s: the headline rows, then what stands apart."""
    path = Path(build) / "report" / "peers.csv"
    rows = read_rows(path, "olra peers")
    head = [r for r in rows if r.get("headline") == "yes"]
    table = [[r["cell"], WAYS.get(r["way"], r["way"]), r["layer"], r["state"],
              f"{float(r['target_rise_ps']):.1f} / {float(r['target_fall_ps']):.1f}",
              r["slew_in_tables"], _um(r["resizer_um"]), _um(r["olra_l_s_um"]),
              f"{float(r['olra_l_s_bracket_pct']):.1f}", f"{float(r['error_pct']):+.1f}"]
             for r in head]
    lines = ["The Resizer's buffer wire length (`rsz::find_buffer_max_wire_length`) is "
             "`repair_clock_nets`' default and the floor of `repair_design`'s RSZ-0065 "
             "warning. `repair_design` itself splits signal nets only on slew, capacitance and "
             "fanout. Each length stands beside OLRA's ngspice L_s at the Resizer's own input "
             "slews (0 ps in a fresh session, its target slews after "
             "`rsz::find_max_wire_length`). At 0 ps the Resizer reads its tables below their "
             "first slew index, and OLRA runs a 1 ps ramp. OLRA's L_s carries the bracket its "
             "search stopped on. The setRC.tcl way describes the flow's wire with "
             "its neighbours, and OLRA's L_s the isolated test route, so those two differ in "
             "the wire as well as in the method.", ""]
    if table:
        lines += _table(["cell", "Liberty and wire", "layer", "state", "input slew r/f (ps)",
                         "slew in tables", "Resizer (um)", "OLRA L_s (um)", "L_s bracket (%)",
                         "error (%)"],
                        table)
    else:
        lines.append("No row is free of both flags in this build.")
    past = sum(r.get("past_load") == "yes" for r in rows)
    flagged = sum(r.get("olra_l_s_past") not in ("no", "", None) for r in rows)
    crashed = sorted({(r["cell"], r["note"]) for r in rows if r["note"].startswith("not run")})
    missing = sorted({r["cell"] for r in rows if r["note"].startswith("OLRA's L_s: not run")})
    lines += ["", f"Of {len(rows)} rows, {past} have the Resizer reading past the driver's last "
              f"table load and {flagged} have OLRA's L_s past L_cap or L_slew; they stay out of "
              f"the table above and stand in `{path}` (olra resizer and olra peers)."]
    where = {}
    for r in rows:
        if r.get("past_load") == "yes":
            where.setdefault(f"{r['cell']} ({WAYS.get(r['way'], r['way'])}, {r['state']})",
                             []).append(r["layer"])
    if where:
        lines.append("The Resizer read past the driver's last table load on: "
                     + "; ".join(f"{k} {', '.join(v)}" for k, v in where.items()) + ".")
    if missing:
        lines.append(f"OLRA's L_s at the Resizer's slews was not run in this build for "
                     f"{', '.join(missing)}.")
    for cell, note in crashed:
        lines.append(f"{cell}: {note}.")
    return lines + [""]


def not_run(build: Path, set_name: str = "ci", pending: Path = PENDING) -> list[str]:
    """Parts of the committed lists that this build did not run, and the project's own rows
    of signoff/pending."""
    lines = []
    if set_name == "ci":
        ci = set(sample.cells("ci"))
        release = [c for c in sample.cells("release") if c not in ci]
        if release:
            lines.append(f"- Cells built by the release only: {', '.join(release)}.")
        drives = {(p.cell, p.variant) for p in sample.chains("ci") if p.layers}
        lines.append("- Drive distances in this build: "
                     + ", ".join(f"{c} {v}" for c, v in sorted(drives)) + "; the release runs "
                     "every cell and delivered pair.")
    else:
        lines.append("- The midpoint sample, the wire check and the path, which CI builds "
                     "(`make test`); their histograms are in CI's report.")
    lines.append("- Corners other than tt.")
    for variant, corner in delivered.pairs():
        out = delivered.left_out(variant, corner)
        if out:
            lines.append(f"- Left out of the {variant} {corner} Liberty, so absent from its "
                         f"signoff and intrinsic histograms: {', '.join(out)} (each with its "
                         f"figure on `signoff/pending`).")
    try:
        text = Path(pending).read_text()
    except OSError as exc:
        raise OlraError(f"cannot read {pending}: {exc}") from None
    for line in text.splitlines():
        if line.startswith("olra:"):
            key, _, reason = line.partition("  ")
            lines.append(f"- `{key}`: {reason.strip()}")
    return lines


def commit() -> str:
    try:
        out = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                             text=True, timeout=30, cwd=ROOT)
    except (OSError, subprocess.TimeoutExpired):
        return "no git checkout"
    return out.stdout.strip() if out.returncode == 0 else "no git checkout"


def write(build: Path, set_name: str = "ci") -> Path:
    build = Path(build)
    folder = build / "report"
    for old in folder.glob("hist_*.png"):
        old.unlink()
    sets = error_sets(build, set_name)
    lines = ["# OLRA report", "",
             f"Generated by olra report from `{build}` with the tree at {commit()}. Every "
             f"figure below comes from this build's own runs: each table and histogram names "
             f"the step and the file that made it.", "",
             "## Drive distance, crossover and split-even lengths", ""]
    lines += answer(build)
    pngs = [draw(e, folder) for e in sets]
    table = [[e.title, str(len(e.values)), f"{e.bound_pct:g} ({e.bound})",
              str(inside(e.values, e.bound_pct)), f"{max(abs(v) for v in e.values):.3g}",
              e.source] for e in sets]
    lines += ["## Errors", "",
              "Each histogram gives the signed error of one kind of figure, with its bound "
              "drawn at both signs. Errors are in % of the reference, except the Liberty "
              "against ngspice, whose bound is 5 % or 2 ps: there each error is a share of "
              "that tolerance, within it at magnitude 1 or less.", ""]
    lines += _table(["figure", "points", "bound", "within", "largest magnitude", "source"],
                    table) + [""]
    for e, png in zip(sets, pngs):
        lines += [f"![{e.title}]({png.name})", ""]
    lines += ["## Layers", "", "Fitted r and c of the Magic-extracted routes beside the kit's "
              "techlef and OpenROAD's setRC.tcl, with the lecture's empirical c formula "
              "(`build/report/layers.csv`, olra layers):", ""]
    lines += layer_table(build) + ["", "## Peers", ""] + peer_table(build)
    lines += ["## Not run in this build", ""] + not_run(build, set_name) + [""]
    return write_atomic(folder / REPORT, "\n".join(lines), "report")
