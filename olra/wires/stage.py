"""The wire check's stage in ngspice: a driver cell fed by the library ramp, the wire, and an inv_1
receiver loaded by an inv_1, every model beside the 100-segment reference in one transient."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import rctree, reduce, routes
from .route_extract import read_route
from ..cells import liberty_model
from ..core import kit
from ..core.corner import Corner
from ..core.errors import OlraError
from ..core.measure import C_SELF, R_EST, T_DELAY, Thresholds
from ..core.spice import fill, point_block, run_deck, spice_number


DRIVERS = ("inv_1", "buf_8")
RECEIVER = "inv_1"
VARIANT = "rc"
INPUT_SLEW = 50e-12          # s, the driver input's table slew
CHECK_SETS = ("B", "L")
STAGES = ("ref", *reduce.MODELS)
# study lengths, um: ten to about ten thousand in steps of a half octave
STUDY_LENGTHS = tuple(round(10 * 2 ** (k / 2)) for k in range(21))
# the receiver input must sit this close to its rail (share of vdd) at each window's end: a
# second edge that starts 1 % short of the rail moves the long-li1 delays by about 1 %
SETTLED = 0.002
# each window is WINDOW_DELAYS expected delays long, the maximum step 1 / STEPS_PER_DELAY of one
WINDOW_DELAYS = 10
STEPS_PER_DELAY = 200
SECONDS_TO_LOAD = 120
SECONDS_A_POINT = 300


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


def netlist(cell: str, build: Path) -> Path:
    path = Path(build) / "extract" / VARIANT / f"{kit.full_name(cell)}.spice"
    if not path.is_file():
        raise OlraError(f"no extracted netlist {path}: run `olra extract --cell "
                        f"{kit.short_name(cell)} --variant {VARIANT}`")
    return path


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


def run_stage(driver: str, layer: str, corner: Corner, points: list[Point], build: Path,
              run_dir: Path) -> list[dict]:
    """Simulate every point in one session; per point, each stage's delays and slews (s) by the
    receiver input's edge (rise, fall)."""
    label = f"wires {driver} {layer} {corner.name}"
    if not points:
        raise OlraError(f"{label}: no point")
    th = corner.thresholds
    pin, out, sense = liberty_model.cell_pins(driver, corner)
    r_pin, r_out, r_sense = liberty_model.cell_pins(RECEIVER, corner)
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
            meas += _meas(s, f"{s}_{p.loads[s]}", sense, corner.vdd, th, t)
        analysis = f"tran {spice_number(t.tmax)} {spice_number(t.tstop)} 0 {spice_number(t.tmax)}"
        control += point_block(k, alters, analysis, meas, _names(stages))

    includes = sorted({str(netlist(cell, build).resolve()) for cell in (driver, RECEIVER)})
    deck = fill("stage.sp", {
        "title": f"{kit.full_name(driver)} on {layer}, corner {corner.name}, variant {VARIANT}",
        "vdd": spice_number(corner.vdd), "td": spice_number(T_DELAY),
        "wire_params": ".param " + " ".join(f"{n}={spice_number(v)}"
                                            for n, v in first_values.items()
                                            if n not in ("ramp", "win")),
        "models": str(kit.models_lib()), "section": corner.section,
        "includes": "\n".join(f'.include "{p}"' for p in includes),
        "temp": spice_number(corner.temp), "stages": "\n".join(lines), "control": "\n".join(control)})
    values = run_deck(deck, run_dir, label, [_names(stages)] * len(points),
                      SECONDS_TO_LOAD + SECONDS_A_POINT * len(points))

    first_edge = "rise" if sense == "positive_unate" else "fall"
    second_edge = "fall" if first_edge == "rise" else "rise"
    results = []
    for p, v, t in zip(points, values, timings):
        row = {"length_um": p.length_um, "set": p.set, "net": p.net, "tstop": t.tstop,
               "tmax": t.tmax, "stages": {}}
        for s in stages:
            for edge, rail in ((1, 0.0 if first_edge == "fall" else corner.vdd),
                               (2, corner.vdd if first_edge == "fall" else 0.0)):
                if abs(v[f"v{edge}_{s}"] - rail) > SETTLED * corner.vdd:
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
