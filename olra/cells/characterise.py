"""Characterise one cell at one corner on one netlist variant, in one ngspice session.

For each output and related pin, every side state in which the output follows the pin is swept
over the arc's committed index grid (olra/grids.toml: input_net_transition x
total_output_net_capacitance): one transient a point carries both edges. Every input state gets
an operating point for leakage. The result is a JSON file of raw measurements
(build/char/<variant>/<corner>/<cell>.json) with the session's transient count and ngspice CPU
time; olra.cells.tables turns it into Liberty groups. `session` measures any list of points, for the
grid refinement (olra/cells/refine.py) too. Nothing is defaulted: a failed point fails the job.
"""
from __future__ import annotations

import itertools
import json
import math
import resource
import time
from pathlib import Path

from . import functions, grids, liberty_model
from .extract import netlist_path
from ..core import kit
from ..core.corner import Corner
from ..core.errors import OlraError
from ..core.files import write_atomic
from ..core.measure import ARC_NAMES, T_DELAY, arc_meas, check_settled, sizing
from ..core.spice import fill, point_block, run_deck, spice_number

LEAK_NAMES = ["ileak"]
# A hang, not a slow run, trips this: a generous number of seconds a point.
SECONDS_A_POINT = 60
SECONDS_TO_LOAD = 120


def result_path(build: Path, variant: str, corner: str, cell: str) -> Path:
    """build/char/<variant>/<corner>/<full cell name>.json: one session's measurements."""
    return build / "char" / variant / corner / f"{kit.full_name(cell)}.json"


def node(pin: str) -> str:
    return pin.lower()


def input_states(inputs: list[str]) -> list[dict[str, int]]:
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def plan(cell: str, corner: Corner) -> dict:
    """What one cell's sessions measure: arcs with their states and the kit's index grids, and
    leakage states."""
    kcell = liberty_model.read_kit_cell(corner.kit_lib, kit.full_name(cell))
    directions = liberty_model.pin_directions(kcell)
    for p in kit.signal_ports(cell):
        if p not in directions:
            raise OlraError(f"{cell}: port {p} of the kit netlist has no pin in the kit Liberty")
    inputs = [p for p in kit.signal_ports(cell) if directions[p] == "input"]
    outputs = [p for p in kit.signal_ports(cell) if directions[p] == "output"]
    arcs = []
    for out in outputs:
        function = liberty_model.output_pin(kcell, out).function
        for pin in inputs:
            found = functions.arcs_of(function, pin, inputs)
            index_1, index_2 = liberty_model.kit_index(kcell, out, pin)
            arcs.append({"output": out, "pin": pin, "function": function,
                         "timing_sense": found.timing_sense,
                         "states": [{"side": st.side, "sense": st.sense} for st in found.states],
                         "index_1": list(index_1), "index_2": list(index_2)})
    if not arcs:
        raise OlraError(f"{cell}: no arc found from the kit's functions")
    return {"cell": kit.full_name(cell), "inputs": inputs, "outputs": outputs, "arcs": arcs,
            "leakage": input_states(inputs)}


def _deck(cell: str, corner: Corner, variant: str, netlist: Path, inputs: list[str], out: str,
          control: list[str]) -> str:
    ports = []
    for p in kit.port_order(cell):
        ports.append({"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}.get(p, node(p)))
    pin_params = ".param " + " ".join(f"{node(p)}_0=0 {node(p)}_1=0" for p in inputs)
    sources = "\n".join(f"Vin_{node(p)} {node(p)} 0 PULSE({{{node(p)}_0}} {{{node(p)}_1}} {{td}} "
                        f"{{ramp}} {{ramp}} {{win}} {{per}})" for p in inputs)
    return fill("cell.sp", {
        "title": f"{kit.full_name(cell)}, corner {corner.name}, variant {variant}",
        "vdd": spice_number(corner.vdd), "td": spice_number(T_DELAY), "pin_params": pin_params,
        "models": str(kit.models_lib()), "section": corner.section, "netlist": str(netlist.resolve()),
        "temp": spice_number(corner.temp), "input_sources": sources, "ports": " ".join(ports),
        "subckt": kit.full_name(cell), "out_node": node(out), "control": "\n".join(control)})


def _levels(inputs: list[str], vdd: float, switching: str | None,
            state: dict[str, int]) -> dict[str, float]:
    alters = {}
    for p in inputs:
        if p == switching:
            alters[f"{node(p)}_0"], alters[f"{node(p)}_1"] = 0.0, vdd
        else:
            level = vdd * state[p]
            alters[f"{node(p)}_0"] = alters[f"{node(p)}_1"] = level
    return alters


def session(cell: str, corner: Corner, variant: str, build: Path, run_dir: Path, p: dict,
            points: list[list[tuple[float, float]]], leakage: bool = True) -> dict:
    """One ngspice session: arc a measured at each (slew ns, load pF) of points[a], every side
    state of it; and, with leakage, every input state's operating point.

    Returns {"arcs": [[per-state measurements at each point] a point] an arc, "leakage": [...],
    "cost": {"transients", "cpu_s", "wall_s"}}. A point whose output misses its rail fails."""
    label = f"{kit.full_name(cell)} {corner.name} {variant}"
    th = corner.thresholds
    netlist = netlist_path(cell, variant, build)
    outputs = p["outputs"]
    if len(outputs) != 1:
        raise OlraError(f"{label}: one output expected, found {outputs}")
    if len(points) != len(p["arcs"]):
        raise OlraError(f"{label}: points for {len(points)} arcs, the plan has {len(p['arcs'])}")
    out = outputs[0]
    control: list[str] = []
    index: list[tuple] = []          # what each point is
    k = 0
    for a, arc in enumerate(p["arcs"]):
        for n, (slew, load) in enumerate(points[a]):
            if not (slew > 0 and load > 0):
                raise OlraError(f"{label} {arc['pin']}: a point's slew and load are positive, "
                                f"not ({slew}, {load})")
            for s, st in enumerate(arc["states"]):
                pt = sizing(slew * 1e-9, load * 1e-12, th, kit.drive_strength(cell),
                            st["sense"])
                alters = _levels(p["inputs"], corner.vdd, arc["pin"], st["side"])
                alters.update(ramp=pt.ramp, win=pt.win, cload=load * 1e-12)
                analysis = f"tran {spice_number(pt.tmax)} {spice_number(pt.tstop)} 0 " \
                           f"{spice_number(pt.tmax)}"
                meas = arc_meas(node(arc["pin"]), node(out), st["sense"], corner.vdd, pt, th)
                control += point_block(k, alters, analysis, meas, ARC_NAMES)
                index.append(("arc", a, n, s, pt))
                k += 1
    transients = k
    for state in p["leakage"] if leakage else []:
        alters = _levels(p["inputs"], corner.vdd, None, state)
        control += point_block(k, alters, "op", ["let ileak = -i(vdd)"], LEAK_NAMES)
        index.append(("leak", state))
        k += 1
    if k == 0:
        raise OlraError(f"{label}: a session with nothing to measure")
    deck = _deck(cell, corner, variant, netlist, p["inputs"], out, control)
    timeout = SECONDS_TO_LOAD + SECONDS_A_POINT * k
    names = [ARC_NAMES if what[0] == "arc" else LEAK_NAMES for what in index]
    cpu0, wall0 = _child_cpu(), time.monotonic()
    values = run_deck(deck, run_dir, label, names, timeout)
    cost = {"transients": transients, "cpu_s": round(_child_cpu() - cpu0, 2),
            "wall_s": round(time.monotonic() - wall0, 2)}
    arcs: list[list[list]] = [[[None] * len(arc["states"]) for _ in points[a]]
                              for a, arc in enumerate(p["arcs"])]
    leaks = []
    for what, v in zip(index, values):
        if what[0] == "arc":
            _, a, n, s, pt = what
            sense = p["arcs"][a]["states"][s]["sense"]
            slew, load = points[a][n]
            check_settled(v, sense, corner.vdd, f"{label} {p['arcs'][a]['pin']} at "
                                           f"({slew:.6g} ns, {load:.6g} pF)")
            arcs[a][n][s] = {**{m: v[m] for m in ARC_NAMES}, "ramp": pt.ramp, "win": pt.win}
        else:
            if not math.isfinite(v["ileak"]):
                raise OlraError(f"{label}: leakage state {functions.when_of(what[1])} is not a number")
            leaks.append({"state": what[1], "when": functions.when_of(what[1]), "ileak": v["ileak"]})
    return {"arcs": arcs, "leakage": leaks, "cost": cost}


def _child_cpu() -> float:
    """CPU seconds of this process's finished children (ngspice), user and system."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def characterise(cell: str, corner: Corner, variant: str, build: Path, run_dir: Path,
                 arc_grids: dict[str, tuple[list[float], list[float]]] | None = None) -> Path:
    """Run the session on each arc's grid and write build/char/<variant>/<corner>/<cell>.json.

    The grids are the committed ones of olra/grids.toml, whose digest must match this cell's
    inputs; arc_grids (related pin -> index_1, index_2) replaces them for a study or a test."""
    # A failed run leaves no result of an earlier run behind as if it were this one's.
    result_path(build, variant, corner.name, cell).unlink(missing_ok=True)
    p = plan(cell, corner)
    if arc_grids is None:
        digest = grids.inputs_of(cell, variant, corner, build)
        arc_grids = {}
        for arc in p["arcs"]:
            entry = grids.committed(variant, corner.name, cell, arc["pin"], arc["output"], digest)
            arc_grids[arc["pin"]] = (entry.index_1, entry.index_2)
            arc["holds"] = entry.holds
        p["grids"] = "olra/grids.toml"
    else:
        p["grids"] = "given"
    for arc in p["arcs"]:
        if arc["pin"] not in arc_grids:
            raise OlraError(f"{cell} {variant} {corner.name}: no grid for the arc from {arc['pin']}")
        arc["index_1"], arc["index_2"] = (list(x) for x in arc_grids[arc["pin"]])
    points = [[(x1, x2) for x1 in arc["index_1"] for x2 in arc["index_2"]] for arc in p["arcs"]]
    got = session(cell, corner, variant, build, run_dir, p, points)
    return _write(p, got, corner, build, variant)


def progress(path: Path) -> str:
    """A finished characterisation in one line: cell, variant, corner and points."""
    data = json.loads(Path(path).read_text())
    points = sum(len(arc["index_1"]) * len(arc["index_2"]) for arc in data["arcs"])
    return (f"{kit.short_name(data['cell'])} {data['variant']} {data['corner']}, "
            f"{points} points ({data['cost']['transients']} transients)")


def _write(p: dict, got: dict, corner: Corner, build: Path, variant: str) -> Path:
    th = corner.thresholds
    arcs = [dict(arc) for arc in p["arcs"]]
    for a, arc in enumerate(arcs):
        n2 = len(arc["index_2"])
        arc["points"] = [[[got["arcs"][a][i * n2 + j][s] for j in range(n2)]
                          for i in range(len(arc["index_1"]))] for s in range(len(arc["states"]))]
    result = {"cell": p["cell"], "corner": corner.name, "variant": variant, "vdd": corner.vdd,
              "temp": corner.temp, "thresholds": th.__dict__, "inputs": p["inputs"],
              "outputs": p["outputs"], "grids": p["grids"], "arcs": arcs,
              "leakage": got["leakage"], "cost": got["cost"]}
    path = result_path(build, variant, corner.name, p["cell"])
    return write_atomic(path, json.dumps(result, indent=1), "characterisation")
