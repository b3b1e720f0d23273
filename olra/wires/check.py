"""Wire-model check: each reduced model against the 100-segment wire in a driver, wire, receiver
stage, at lengths no fit has read.

The stage is a driver cell (extracted, rc) fed by the library ramp, the wire, and an inv_1
receiver loaded by an inv_1. The reference wire is the route's own extraction spread over 100
equal segments; the models are those olra reduce wrote from the fitted per-um r and c. One ngspice
session a (driver, layer) runs every length, with every model beside the reference in the same
transient. Figures are the stage delay (driver input 50 % to receiver input 50 %) and the
receiver-input slew, and their errors (model - reference) / reference.
"""
from __future__ import annotations

import json
import math
import os
import random
import re
from dataclasses import dataclass
from pathlib import Path

from ..core import jobs as job_list
from ..core import kit
from . import rctree, reduce, routes, scope
from ..core.errors import OlraError
from .route_extract import read_route
from ..core.files import csv_text, read_csv, write_atomic
from .layers import read_layers
from ..core.measure import C_SELF, R_EST, T_DELAY, Thresholds
from ..core.spice import fill, point_block, run_deck, spice_number
from ..cells import functions
from ..cells import liberty_model
from ..core import liberty_header

DRIVERS = ("inv_1", "buf_8")
RECEIVER = "inv_1"
VARIANT = "rc"
INPUT_SLEW = 50e-12          # s, the driver input's table slew
STAGES = ("ref", *reduce.MODELS)
CHECK_SETS = ("B", "L")
# study lengths, um: ten to about ten thousand in steps of a half octave
STUDY_LENGTHS = tuple(round(10 * 2 ** (k / 2)) for k in range(21))
# the study holds pi1 and elmore to the bound their signoff rows judge, on delay and slew
STUDY_BOUND_PCT = 5.0
# figure prefix and error column of each judged kind
KINDS = (("wires", "delay_error_pct"), ("slew", "slew_error_pct"))
# the receiver input must sit this close to its rail (share of vdd) at each window's end: a
# second edge that starts 1 % short of the rail moves the long-li1 delays by about 1 %
SETTLED = 0.002
# each window is WINDOW_DELAYS expected delays long, the maximum step 1 / STEPS_PER_DELAY of one
WINDOW_DELAYS = 10
STEPS_PER_DELAY = 200
SECONDS_TO_LOAD = 120
SECONDS_A_POINT = 300
REPORT = "wires.csv"
FIGURES = "wires_figures.csv"
STUDY = "wires_study.csv"
GREATEST = "wires_greatest.csv"
STEP_REPORT = "step_delay.csv"
# step-delay invariant: each tree scaled to T_D = 1 ns, step and step size T_D / 1000
STEP_T_D = 1e-9
STEP_RESOLUTION = 1e-3
RANDOM_TREES = 12
RANDOM_SEED = 20261219
# seconds a session took in run CI-23, which order the pool heaviest first
SESSION_SECONDS = {"inv_1": 27.0, "buf_8": 104.0, "step-delay": 50.0}


@dataclass
class Point:
    length_um: float
    set: str
    net: str
    wires: dict[str, rctree.RCTree]     # stage -> network; ref is the 100-segment wire
    loads: dict[str, str]               # stage -> far node of its network


def strength(cell: str) -> int:
    """Drive strength from the cell name (buf_8 -> 8)."""
    m = re.search(r"_(\d+)$", kit.short_name(cell))
    if not m:
        raise OlraError(f"{cell}: no drive strength in its name")
    return int(m.group(1))


def cell_pins(cell: str, corner: str) -> tuple[str, str, str]:
    """(input pin, output pin, timing_sense) of a one-input cell, from the kit's function."""
    kcell = liberty_model.read_kit_cell(kit.kit_liberty(corner), kit.full_name(cell))
    directions = liberty_model.pin_directions(kcell)
    inputs = [p for p in kit.signal_ports(cell) if directions[p] == "input"]
    outputs = [p for p in kit.signal_ports(cell) if directions[p] == "output"]
    if len(inputs) != 1 or len(outputs) != 1:
        raise OlraError(f"{cell}: a stage cell has one input and one output, not {inputs} "
                        f"{outputs}")
    found = functions.arcs_of(liberty_model.output_pin(kcell, outputs[0]).function, inputs[0], inputs)
    if found.timing_sense not in ("positive_unate", "negative_unate"):
        raise OlraError(f"{cell}: a stage driver must be unate, not {found.timing_sense}")
    return inputs[0], outputs[0], found.timing_sense


def netlist(cell: str, build: Path) -> Path:
    path = Path(build) / "extract" / VARIANT / f"{kit.full_name(cell)}.spice"
    if not path.is_file():
        raise OlraError(f"no extracted netlist {path}: run `olra extract --cell "
                        f"{kit.short_name(cell)} --variant {VARIANT}`")
    return path


# wire networks as parameters

def _signature(tree: rctree.RCTree, load: str) -> tuple:
    return (tree.driver, load, tuple((a, b) for a, b, _ in tree.resistors),
            tuple(sorted(tree.caps)))


def _classes(tree: rctree.RCTree, share: bool) -> tuple[list[int], list[int]]:
    """Parameter numbers of the resistors and caps. With `share`, elements of equal value share
    one (the 100-segment wire, whose equal values are equal by construction at every length)."""
    if not share:
        return list(range(len(tree.resistors))), list(range(len(tree.caps)))
    r_index: dict[float, int] = {}
    c_index: dict[float, int] = {}
    rs = [r_index.setdefault(r, len(r_index)) for _, _, r in tree.resistors]
    cs = [c_index.setdefault(tree.caps[n], len(c_index)) for n in sorted(tree.caps)]
    return rs, cs


def _values(tree: rctree.RCTree, classes: tuple[list[int], list[int]], stage: str,
            where: str) -> dict[str, float]:
    values: dict[str, float] = {}

    def put(name: str, value: float):
        if name in values and values[name] != value:
            raise OlraError(f"{where}: {stage} network changed form between points")
        values[name] = value

    for (_, _, r), k in zip(tree.resistors, classes[0]):
        put(f"r_{stage}_{k}", r)
    for node, k in zip(sorted(tree.caps), classes[1]):
        put(f"c_{stage}_{k}", tree.caps[node])
    return values


def _network(tree: rctree.RCTree, classes, stage: str) -> list[str]:
    lines = []
    for (a, b, _), k in zip(tree.resistors, classes[0]):
        lines.append(f"R_{stage}_{a}_{b} {stage}_{a} {stage}_{b} {{r_{stage}_{k}}}")
    for node, k in zip(sorted(tree.caps), classes[1]):
        lines.append(f"C_{stage}_{node} {stage}_{node} 0 {{c_{stage}_{k}}}")
    return lines


# one session

@dataclass(frozen=True)
class Timing:
    ramp: float
    win: float
    tmax: float
    tstop: float


def timing(driver: str, th: Thresholds, networks: list[tuple[rctree.RCTree, str]]) -> Timing:
    """Stop time and step from the slowest copy's expected delay: half the ramp plus ln 2 times
    a weak guess of the driver's R on the whole load, plus the wire's own Elmore delay to the
    receiver pin. Every copy of the stage must settle inside the window, a model as well as the
    reference, so the slowest network sets it."""
    ramp = th.ramp(INPUT_SLEW)
    r_drive = R_EST / strength(driver)
    worst = 0.0
    for tree, load in networks:
        wire = tree.elmore(load) + tree.r_path(load) * C_SELF
        worst = max(worst, r_drive * (tree.c_total() + 2 * C_SELF) + wire)
    expected = 0.5 * ramp + math.log(2) * worst
    win = WINDOW_DELAYS * expected
    tmax = expected / STEPS_PER_DELAY
    return Timing(ramp, win, tmax, T_DELAY + 2 * (ramp + win) + 2 * tmax)


def _meas(stage: str, far: str, sense: str, vdd: float, th: Thresholds, t: Timing) -> list[str]:
    v = lambda share: spice_number(share * vdd)
    first = "RISE" if sense == "positive_unate" else "FALL"
    second = "FALL" if first == "RISE" else "RISE"
    ends = (T_DELAY + t.ramp + t.win, T_DELAY + 2 * (t.ramp + t.win))
    lines = []
    for edge, (into, direction, end) in enumerate(((("RISE", th.input_rise), first, ends[0]),
                                                    (("FALL", th.input_fall), second, ends[1])), 1):
        far_th = th.input_rise if direction == "RISE" else th.input_fall
        low, high = ((th.slew_lower_rise, th.slew_upper_rise) if direction == "RISE"
                     else (th.slew_upper_fall, th.slew_lower_fall))
        lines += [
            f"meas tran d{edge}_{stage} TRIG v(in) VAL={v(into[1])} {into[0]}=1 "
            f"TARG v({far}) VAL={v(far_th)} {direction}=1",
            f"meas tran t{edge}_{stage} TRIG v({far}) VAL={v(low)} {direction}=1 "
            f"TARG v({far}) VAL={v(high)} {direction}=1",
            f"meas tran v{edge}_{stage} FIND v({far}) AT={spice_number(end)}",
        ]
    return lines


def _names(stages) -> list[str]:
    return [f"{what}{edge}_{s}" for s in stages for edge in (1, 2) for what in "dtv"]


def run_stage(driver: str, layer: str, corner: str, points: list[Point], build: Path,
              run_dir: Path) -> list[dict]:
    """Simulate every point in one session; per point, each stage's delays and slews (s) by the
    receiver input's edge (rise, fall)."""
    c = kit.corner_of(corner)
    label = f"wires {driver} {layer} {corner}"
    if not points:
        raise OlraError(f"{label}: no point")
    th = Thresholds.from_header(liberty_header.read_kit_header(kit.kit_liberty(corner)))
    pin, out, sense = cell_pins(driver, corner)
    r_pin, r_out, r_sense = cell_pins(RECEIVER, corner)
    stages = list(points[0].wires)
    if stages[0] != "ref":
        raise OlraError(f"{label}: the first stage must be the reference")

    first = points[0]
    classes = {s: _classes(first.wires[s], s == "ref") for s in stages}
    shapes = {s: _signature(first.wires[s], first.loads[s]) for s in stages}
    lines: list[str] = []
    for s in stages:
        tree, load = first.wires[s], first.loads[s]
        lines += [f"* {s}",
                  kit.instance(f"Xdrv_{s}", driver, {pin: "in", out: f"{s}_{tree.driver}"})]
        lines += _network(tree, classes[s], s)
        lines.append(kit.instance(f"Xrcv_{s}", RECEIVER, {r_pin: f"{s}_{load}", r_out: f"{s}_out"}))
        lines.append(kit.instance(f"Xld_{s}", RECEIVER, {r_pin: f"{s}_out", r_out: f"{s}_end"}))

    control: list[str] = []
    timings: list[Timing] = []
    first_values: dict[str, float] = {}
    for k, p in enumerate(points):
        if list(p.wires) != stages:
            raise OlraError(f"{label}: point {p.net} has stages {list(p.wires)}, not {stages}")
        alters: dict[str, float] = {}
        for s in stages:
            if _signature(p.wires[s], p.loads[s]) != shapes[s]:
                raise OlraError(f"{label}: {s} network of {p.net} differs in form from "
                                f"{first.net}")
            alters.update(_values(p.wires[s], classes[s], s, f"{label} {p.net}"))
        t = timing(driver, th, [(p.wires[s], p.loads[s]) for s in stages])
        timings.append(t)
        alters.update(ramp=t.ramp, win=t.win)
        if k == 0:
            first_values = dict(alters)
        meas = []
        for s in stages:
            meas += _meas(s, f"{s}_{p.loads[s]}", sense, c.vdd, th, t)
        analysis = f"tran {spice_number(t.tmax)} {spice_number(t.tstop)} 0 {spice_number(t.tmax)}"
        control += point_block(k, alters, analysis, meas, _names(stages))

    includes = sorted({str(netlist(cell, build).resolve()) for cell in (driver, RECEIVER)})
    deck = fill("stage.sp", {
        "title": f"{kit.full_name(driver)} on {layer}, corner {corner}, variant {VARIANT}",
        "vdd": spice_number(c.vdd), "td": spice_number(T_DELAY),
        "wire_params": ".param " + " ".join(f"{n}={spice_number(v)}"
                                            for n, v in first_values.items()
                                            if n not in ("ramp", "win")),
        "models": str(kit.models_lib()), "section": c.section,
        "includes": "\n".join(f'.include "{p}"' for p in includes),
        "temp": spice_number(c.temp), "stages": "\n".join(lines), "control": "\n".join(control)})
    values = run_deck(deck, run_dir, label, [_names(stages)] * len(points),
                      SECONDS_TO_LOAD + SECONDS_A_POINT * len(points))

    first_edge = "rise" if sense == "positive_unate" else "fall"
    second_edge = "fall" if first_edge == "rise" else "rise"
    results = []
    for p, v, t in zip(points, values, timings):
        row = {"length_um": p.length_um, "set": p.set, "net": p.net, "tstop": t.tstop,
               "tmax": t.tmax, "stages": {}}
        for s in stages:
            for edge, rail in ((1, 0.0 if first_edge == "fall" else c.vdd),
                               (2, c.vdd if first_edge == "fall" else 0.0)):
                if abs(v[f"v{edge}_{s}"] - rail) > SETTLED * c.vdd:
                    raise OlraError(f"{label} {p.net}: {s} receiver input at "
                                    f"{v[f'v{edge}_{s}']:.4g} V, not within "
                                    f"{SETTLED * 100:.1f} % of {rail:.3g} V at its window's end")
            figures = {f"delay_{first_edge}": v[f"d1_{s}"], f"slew_{first_edge}": v[f"t1_{s}"],
                       f"delay_{second_edge}": v[f"d2_{s}"], f"slew_{second_edge}": v[f"t2_{s}"]}
            for name, value in figures.items():
                if not math.isfinite(value) or value <= 0:
                    raise OlraError(f"{label} {p.net}: {s} {name} is {value}")
            row["stages"][s] = figures
        results.append(row)
    return results


# the check's points

def check_routes(cases: Path = routes.CASES) -> list[routes.Route]:
    return [r for r in routes.read_table(cases) if r.set in CHECK_SETS]


def check_points(build: Path, layer: str, cases: Path = routes.CASES) -> list[Point]:
    """Every check length of a layer: the route's own extraction as 100 segments beside the
    models olra reduce wrote for that net."""
    points = []
    for route in sorted((r for r in check_routes(cases) if r.layer == layer),
                        key=lambda r: r.length_um):
        data = read_route(build, route)
        ref = rctree.uniform(float(data["r_ohm"]), float(data["c_ff"]) * 1e-15,
                             name=route.name)
        net = reduce.net_name(layer, route.length_um)
        wires = {"ref": ref}
        loads = {"ref": rctree.chain_load(ref)}
        for model in reduce.MODELS:
            wires[model] = reduce.read_model(build, model, net).tree
            loads[model] = reduce.LOAD
        points.append(Point(route.length_um, route.set, net, wires, loads))
    if not points:
        raise OlraError(f"no check route on {layer} in {cases}")
    return points


def study_points(r_per_um: float, c_per_um: float, layer: str,
                 lengths=STUDY_LENGTHS) -> list[Point]:
    """The study: the fitted wire as reference and as the models' source, at any length."""
    points = []
    for length in lengths:
        ref = rctree.uniform(r_per_um * length, c_per_um * length * 1e-15,
                             name=reduce.net_name(layer, length))
        load = rctree.chain_load(ref)
        wires = {"ref": ref}
        loads = {"ref": load}
        for model in reduce.MODELS:
            wires[model] = reduce.reduce(ref, load, model).tree
            loads[model] = reduce.LOAD
        points.append(Point(length, "study", reduce.net_name(layer, length), wires, loads))
    return points


def _job_file(build: Path, kind: str, driver: str, layer: str) -> Path:
    return Path(build) / kind / driver / f"{layer}.json"


def stage_job(kind: str, driver: str, layer: str, corner: str, build: Path, run_dir: Path,
              fit: tuple[float, float] | None = None) -> Path:
    out = _job_file(build, kind, driver, layer)
    out.unlink(missing_ok=True)
    if kind == "wires":
        points = check_points(build, layer)
    else:
        points = study_points(*fit, layer)
    rows = run_stage(driver, layer, corner, points, build, run_dir)
    record = {"driver": driver, "layer": layer, "corner": corner, "variant": VARIANT,
              "input_slew_s": INPUT_SLEW, "points": rows}
    return write_atomic(out, json.dumps(record, indent=1) + "\n", f"{kind} of {driver} {layer}")


def jobs(kind: str, build: Path, corner: str = "tt", layers=kit.LAYERS,
         drivers=DRIVERS) -> list:
    fits = {row["layer"]: (float(row["r_fit_ohm_per_um"]), float(row["c_fit_ff_per_um"]))
            for row in read_layers(build)}
    todo = []
    for driver in drivers:
        netlist(driver, build)
        for layer in dict.fromkeys(layers):
            name = f"{kind}-{corner}-{driver}-{layer}"
            todo.append(job_list.Job(name, stage_job,
                                     (kind, driver, layer, corner, build,
                                      Path(build) / "run" / name, fits[layer]),
                                     weight=SESSION_SECONDS.get(driver, 0.0)))
    return todo


# figures

def error_pct(model: float, reference: float) -> float:
    if not (math.isfinite(reference) and reference > 0) or not math.isfinite(model):
        raise OlraError(f"no error of {model} against reference {reference}")
    return (model / reference - 1.0) * 100.0


def read_job(build: Path, kind: str, driver: str, layer: str) -> dict:
    path = _job_file(build, kind, driver, layer)
    try:
        data = json.loads(path.read_text())
        if data["driver"] != driver or data["layer"] != layer or not data["points"]:
            raise KeyError("driver, layer or points")
    except OSError as exc:
        raise OlraError(f"cannot read {path}: {exc} (run olra wires)") from None
    except (ValueError, KeyError, TypeError) as exc:
        raise OlraError(f"{path}: garbled ({exc})") from None
    return data


def error_rows(build: Path, kind: str = "wires", layers=kit.LAYERS, drivers=DRIVERS) -> list[dict]:
    rows = []
    for driver in drivers:
        for layer in layers:
            data = read_job(build, kind, driver, layer)
            for p in data["points"]:
                ref = p["stages"]["ref"]
                for model in reduce.MODELS:
                    got = p["stages"][model]
                    for edge in ("rise", "fall"):
                        rows.append({
                            "driver": driver, "layer": layer, "length_um": p["length_um"],
                            "set": p["set"], "model": model, "edge": edge,
                            "ref_delay_ps": ref[f"delay_{edge}"] * 1e12,
                            "model_delay_ps": got[f"delay_{edge}"] * 1e12,
                            "delay_error_pct": error_pct(got[f"delay_{edge}"],
                                                         ref[f"delay_{edge}"]),
                            "ref_slew_ps": ref[f"slew_{edge}"] * 1e12,
                            "model_slew_ps": got[f"slew_{edge}"] * 1e12,
                            "slew_error_pct": error_pct(got[f"slew_{edge}"], ref[f"slew_{edge}"]),
                            "corner": data["corner"]})
    return rows


def worst(rows: list[dict], key: str) -> dict:
    """The row of largest |key|; on a tie the first in (driver, length, edge) order."""
    if not rows:
        raise OlraError(f"no row to pick the worst {key} from")
    ordered = sorted(rows, key=lambda r: (r["driver"], r["length_um"], r["edge"]))
    return max(ordered, key=lambda r: abs(r[key]))


def judged(pair: scope.Pair, length_um: float) -> bool:
    return pair.allows(length_um)


def figures(rows: list[dict], pairs: list[scope.Pair]) -> list[dict]:
    """Two figures a scope pair (stage delay, receiver-input slew), each the worst |error| over
    drivers, edges and judged lengths; and, for pi1 and elmore, both errors just past the
    greatest length."""
    out = []
    for pair in pairs:
        mine = [r for r in rows if r["model"] == pair.model and r["layer"] == pair.layer]
        inside = [r for r in mine if judged(pair, r["length_um"])]
        if pair.greatest_um is not None \
                and not any(r["length_um"] == pair.greatest_um for r in inside):
            raise OlraError(f"{pair.model} {pair.layer}: no run at its greatest length "
                            f"{pair.greatest_um:g} um")
        for prefix, key in KINDS:
            out.append(_figure(f"{prefix}_{pair.model}_{pair.layer}", worst(inside, key), key,
                               "yes"))
        if pair.past_um is not None:
            past = [r for r in mine if r["length_um"] == pair.past_um]
            if not past:
                raise OlraError(f"{pair.model} {pair.layer}: no run at {pair.past_um:g} um, 10 % "
                                f"past its greatest length")
            for prefix, key in KINDS:
                name = f"past_{pair.model}_{pair.layer}" if prefix == "wires" \
                    else f"past_slew_{pair.model}_{pair.layer}"
                out.append(_figure(name, worst(past, key), key, "no"))
    return out


def _figure(name: str, row: dict, key: str, judged: str) -> dict:
    return {"figure": name, "value": abs(row[key]), "signed": row[key], "driver": row["driver"],
            "length_um": row["length_um"], "edge": row["edge"], "judged": judged}


def check_rising(rows: list[dict], sets=("B",)) -> None:
    """Delay rises with length on every series (driver, layer, model, edge) over the given sets,
    for the reference and for each model."""
    series: dict[tuple, list[tuple[float, float]]] = {}
    for r in rows:
        if r["set"] not in sets:
            continue
        series.setdefault((r["driver"], r["layer"], "ref", r["edge"]), []).append(
            (r["length_um"], r["ref_delay_ps"]))
        series.setdefault((r["driver"], r["layer"], r["model"], r["edge"]), []).append(
            (r["length_um"], r["model_delay_ps"]))
    if not series:
        raise OlraError("no delay series to check")
    bad = []
    for key, points in sorted(series.items()):
        points = sorted(set(points))
        lengths = [p[0] for p in points]
        if len(set(lengths)) != len(lengths):
            raise OlraError(f"series {key}: two delays at one length")
        for (l1, d1), (l2, d2) in zip(points, points[1:]):
            if not d2 > d1:
                bad.append(f"{'/'.join(key)}: {d1:.4g} ps at {l1:g} um, {d2:.4g} ps at {l2:g} um")
    if bad:
        raise OlraError("delay does not rise with length: " + "; ".join(bad))


def clear_report(build: Path) -> None:
    """Remove the report and its figures, so that a failed run leaves none to judge."""
    for name in (REPORT, FIGURES):
        (Path(build) / "report" / name).unlink(missing_ok=True)


def write_report(build: Path, scope_list: Path = scope.LIST, layers=kit.LAYERS) -> Path:
    """The report and figures of the layers given, from their sessions. A layer left out has no
    figure, so signoff fails its rows: a report never mixes sessions of two runs."""
    rows = error_rows(build, layers=layers)
    check_rising(rows)
    report = Path(build) / "report"
    held = ", ".join(layers)
    header = f"Reduced models against the 100-segment wire on {held}: generated by olra wires"
    write_atomic(report / REPORT, csv_text(rows, header), "wire report")
    header = (f"Wire-check figures on {held} (|error| %, worst over drivers, edges and judged "
              f"lengths): generated by olra wires from {REPORT}")
    pairs = [p for p in scope.pairs(scope_list) if p.layer in layers]
    return write_atomic(report / FIGURES, csv_text(figures(rows, pairs), header), "wire figures")


def write_study(build: Path) -> Path:
    rows = error_rows(build, "wires_study")
    return write_atomic(Path(build) / "report" / STUDY,
                        csv_text(rows, "Study: reduced models against the fitted wire at lengths "
                                 "of 10 to 10240 um: generated by olra wires --study"),
                        "wire study")


def greatest_lengths(rows: list[dict], bound_pct: float = STUDY_BOUND_PCT,
                     keys=("delay_error_pct", "slew_error_pct"),
                     refused=routes.SET_A) -> dict[tuple[str, str], dict]:
    """For pi1 and elmore on each layer: the greatest study length up to which every length holds
    the bound on each of `keys` (0 where even the shortest misses), and the first miss.

    A fit length (set A) is never a greatest length, because the check runs only at lengths no
    fit has read; the passing length before it stands instead."""
    out = {}
    for model in scope.LIMITED:
        for layer in sorted({r["layer"] for r in rows}):
            mine = [r for r in rows if r["model"] == model and r["layer"] == layer]
            if not mine:
                raise OlraError(f"no study row of {model} on {layer}")
            found = {"greatest_um": 0.0, "miss_um": None, "miss": None, "miss_pct": None}
            for length in sorted({r["length_um"] for r in mine}):
                at = [r for r in mine if r["length_um"] == length]
                misses = [(key, worst(at, key)) for key in keys
                          if max(abs(r[key]) for r in at) > bound_pct]
                if misses:
                    key, row = max(misses, key=lambda m: abs(m[1][m[0]]))
                    found.update(miss_um=length, miss=key.split("_")[0], miss_pct=row[key])
                    break
                if length not in refused:
                    found["greatest_um"] = length
            out[(model, layer)] = found
    return out


def write_greatest(build: Path, bound_pct: float = STUDY_BOUND_PCT) -> Path:
    """The study's greatest lengths: on delay alone, and on delay and slew together (the rule of
    olra/wires_scope.toml)."""
    rows = error_rows(build, "wires_study")
    delay = greatest_lengths(rows, bound_pct, ("delay_error_pct",))
    both = greatest_lengths(rows, bound_pct)
    out = []
    for (model, layer), found in sorted(both.items()):
        out.append({"model": model, "layer": layer,
                    "delay_only_um": delay[(model, layer)]["greatest_um"],
                    "greatest_um": found["greatest_um"], "first_miss_um": found["miss_um"],
                    "first_miss": found["miss"], "first_miss_pct": found["miss_pct"]})
    return write_atomic(Path(build) / "report" / GREATEST,
                        csv_text(out, f"Greatest lengths of pi1 and elmore within {bound_pct:g} % "
                                 f"of the fitted wire: generated by olra wires --study from "
                                 f"{STUDY}"), "greatest lengths")


def read_figures(build: Path) -> list[dict]:
    path = Path(build) / "report" / FIGURES
    rows = read_csv(path, "olra wires")
    if not rows:
        raise OlraError(f"{path}: no figure")
    for row in rows:
        try:
            row["value"] = float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise OlraError(f"{path}: figure {row.get('figure')} has no number") from None
        if not math.isfinite(row["value"]):
            raise OlraError(f"{path}: figure {row['figure']} is {row['value']}")
    return rows


# step-delay invariant

def step_ratios(trees: list[tuple[rctree.RCTree, str]], run_dir: Path,
                label: str = "step delay") -> list[float]:
    """t50 / T_D at one node of each tree. Each tree is scaled to T_D = 1 ns at that node and
    driven by a 0 -> 1 V step of T_D / 1000, simulated at a T_D / 1000 maximum step."""
    lines = ["* step-delay invariant: generated by olra/wires/check.py",
             f"Vstep in 0 PWL(0 0 {spice_number(STEP_T_D / 1000)} 1)"]
    meas, names = [], []
    for t, (tree, node) in enumerate(trees):
        t_d = tree.elmore(node)
        if not t_d > 0:
            raise OlraError(f"{label}: tree {tree.name} has no Elmore delay at {node}")
        scaled = tree.scaled(STEP_T_D / t_d)

        def mapped(n: str, t=t, tree=tree) -> str:
            return "in" if n == tree.driver else f"t{t}_{n}"

        for k, (a, b, r) in enumerate(scaled.resistors):
            lines.append(f"Rt{t}_{k} {mapped(a)} {mapped(b)} {spice_number(r)}")
        for n, c in scaled.caps.items():
            if n != tree.driver and c > 0:
                lines.append(f"Ct{t}_{n} {mapped(n)} 0 {spice_number(c)}")
        names.append(f"s{t}")
        meas.append(f"meas tran s{t} TRIG v(in) VAL=0.5 RISE=1 TARG v({mapped(node)}) VAL=0.5 "
                    f"RISE=1")
    step = spice_number(STEP_T_D / 1000)
    control = point_block(0, {}, f"tran {step} {spice_number(4 * STEP_T_D)} 0 {step}", meas, names)
    deck = "\n".join([f"* OLRA step-delay deck: {label}", *lines, ".control", *control, "quit",
                      ".endc", ".end", ""])
    values = run_deck(deck, run_dir, label, [names], SECONDS_TO_LOAD + 10 * len(trees))[0]
    return [values[f"s{t}"] / STEP_T_D for t in range(len(trees))]


def random_tree(rng: random.Random, nodes: int, name: str) -> rctree.RCTree:
    """A random RC tree: each new node hangs on an earlier one; R and C spread over two decades."""
    resistors = []
    caps = {"n0": 0.0}
    for k in range(1, nodes):
        parent = rng.randrange(k)
        resistors.append((f"n{parent}", f"n{k}", 10 ** rng.uniform(1, 3)))
        caps[f"n{k}"] = 10 ** rng.uniform(-15, -13)
    return rctree.RCTree("n0", resistors, caps, name)


def leaves(tree: rctree.RCTree) -> list[str]:
    parents = {tree.parent[n] for n in tree.nodes}
    return [n for n in tree.nodes if n not in parents]


def step_check(build: Path, cases: Path = routes.CASES) -> Path:
    """The invariant on every route's tree at its far end and on random trees (fixed seed) at
    each leaf; writes build/report/step_delay.csv and fails on a ratio past 1 + the resolution."""
    trees: list[tuple[rctree.RCTree, str]] = []
    kinds = []
    for route in routes.read_table(cases):
        data = read_route(build, route)
        tree = rctree.uniform(float(data["r_ohm"]), float(data["c_ff"]) * 1e-15, name=route.name)
        trees.append((tree, rctree.chain_load(tree)))
        kinds.append("route")
    rng = random.Random(RANDOM_SEED)
    for k in range(RANDOM_TREES):
        tree = random_tree(rng, rng.randrange(5, 40), f"random{k}")
        for leaf in leaves(tree):
            trees.append((tree, leaf))
            kinds.append("random")
    ratios = step_ratios(trees, Path(build) / "run" / "step-delay")
    rows = [{"tree": tree.name, "kind": kind, "node": node, "t50_over_elmore": ratio,
             "within": "yes" if ratio <= 1 + STEP_RESOLUTION else "no"}
            for (tree, node), kind, ratio in zip(trees, kinds, ratios)]
    path = write_atomic(Path(build) / "report" / STEP_REPORT,
                        csv_text(rows, f"50 % step delay over Elmore delay, each tree scaled to "
                                 f"T_D = 1 ns at the node (resolution {STEP_RESOLUTION:g}): "
                                 f"generated by olra wires, random trees from seed {RANDOM_SEED}"),
                        "step-delay report")
    check_step_rows(rows)
    return path


def check_step_rows(rows: list[dict]) -> None:
    bad = [f"{r['tree']} {r['node']} {r['t50_over_elmore']:.6f}" for r in rows
           if not r["t50_over_elmore"] <= 1 + STEP_RESOLUTION]
    if bad:
        raise OlraError(f"50 % step delay exceeds the Elmore delay: {'; '.join(bad[:5])}")


def corner_of_report(build: Path) -> str:
    rows = error_rows(build)
    corners = {r["corner"] for r in rows}
    if len(corners) != 1:
        raise OlraError(f"wire report spans corners {sorted(corners)}")
    return corners.pop()


def signoff_corner(build: Path) -> None:
    """A bench run at a corner the wire check did not simulate fails."""
    wanted = os.environ.get("SIGNOFF_CORNER")
    if wanted is None:
        return
    have = corner_of_report(build)
    if wanted != have:
        raise OlraError(f"SIGNOFF_CORNER is {wanted}; the wire check ran at {have}")
