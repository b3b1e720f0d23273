"""Characterise one cell at one corner on one netlist variant, in one ngspice session.

For each output and related pin, every side state in which the output follows the pin is swept
over the index grid (input_net_transition x total_output_net_capacitance): one transient a point
carries both edges. Every input state gets an operating point for leakage. The result is a JSON
file of raw measurements (build/char/<variant>/<corner>/<cell>.json); olra.tables turns it into
Liberty groups. Nothing is defaulted: a failed point fails the job.
"""
from __future__ import annotations

import itertools
import json
import math
from pathlib import Path

from . import kit, liberty
from .errors import OlraError
from .files import write_atomic
from .measure import (ARC_NAMES, T_DELAY, Thresholds, arc_meas, check_settled, sizing)
from .spice import fill, point_block, run_deck, spice_number

VARIANTS = ("rc", "c", "plain")
LEAK_NAMES = ["ileak"]
# A hang, not a slow run, trips this: a generous number of seconds a point.
SECONDS_A_POINT = 60
SECONDS_TO_LOAD = 120


def result_path(build: Path, variant: str, corner: str, cell: str) -> Path:
    """build/char/<variant>/<corner>/<full cell name>.json: one session's measurements."""
    return build / "char" / variant / corner / f"{kit.full_name(cell)}.json"


def netlist_path(cell: str, variant: str, build: Path) -> Path:
    """The netlist a variant simulates: Magic's extraction (rc, c) or the kit's plain one."""
    if variant == "plain":
        return kit.cell_spice()
    if variant not in VARIANTS:
        raise OlraError(f"unknown variant '{variant}'; OLRA's variants are {', '.join(VARIANTS)}")
    path = build / "extract" / variant / f"{kit.full_name(cell)}.spice"
    if not path.is_file():
        raise OlraError(f"no extracted netlist {path}: run `olra extract` first")
    return path


def grid(index: list[float], refine: int = 0) -> list[float]:
    """The kit's index with `refine` geometric points added in each interval (0: the kit's own)."""
    if refine < 0:
        raise OlraError("refine is a count of added points, not negative")
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise OlraError(f"an index grid has two or more increasing points, not {list(index)}")
    out: list[float] = []
    for a, b in zip(index, index[1:]):
        out.append(a)
        for k in range(1, refine + 1):
            out.append(a * (b / a) ** (k / (refine + 1)) if a > 0 else a + (b - a) * k / (refine + 1))
    out.append(index[-1])
    return out


def node(pin: str) -> str:
    return pin.lower()


def input_states(inputs: list[str]) -> list[dict[str, int]]:
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def plan(cell: str, corner: str, refine: int = 0) -> dict:
    """What one cell's session measures: arcs with their states and grids, and leakage states."""
    klib = kit.kit_liberty(corner)
    kcell = liberty.read_kit_cell(klib, kit.full_name(cell))
    directions = liberty.pin_directions(kcell)
    for p in kit.signal_ports(cell):
        if p not in directions:
            raise OlraError(f"{cell}: port {p} of the kit netlist has no pin in the kit Liberty")
    inputs = [p for p in kit.signal_ports(cell) if directions[p] == "input"]
    outputs = [p for p in kit.signal_ports(cell) if directions[p] == "output"]
    arcs = []
    for out in outputs:
        function = liberty.output_pin(kcell, out).function
        for pin in inputs:
            found = liberty.arcs_of(function, pin, inputs)
            index_1, index_2 = liberty.kit_index(kcell, out, pin)
            arcs.append({"output": out, "pin": pin, "function": function,
                         "timing_sense": found.timing_sense,
                         "states": [{"side": st.side, "sense": st.sense} for st in found.states],
                         "index_1": grid(index_1, refine), "index_2": grid(index_2, refine)})
    if not arcs:
        raise OlraError(f"{cell}: no arc found from the kit's functions")
    return {"cell": kit.full_name(cell), "inputs": inputs, "outputs": outputs, "arcs": arcs,
            "leakage": input_states(inputs)}


def _deck(cell: str, corner: str, variant: str, netlist: Path, inputs: list[str], out: str,
          control: list[str]) -> str:
    c = kit.corner_of(corner)
    ports = []
    for p in kit.port_order(cell):
        ports.append({"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}.get(p, node(p)))
    pin_params = ".param " + " ".join(f"{node(p)}_0=0 {node(p)}_1=0" for p in inputs)
    sources = "\n".join(f"Vin_{node(p)} {node(p)} 0 PULSE({{{node(p)}_0}} {{{node(p)}_1}} {{td}} "
                        f"{{ramp}} {{ramp}} {{win}} {{per}})" for p in inputs)
    return fill("cell.sp", {
        "title": f"{kit.full_name(cell)}, corner {corner}, variant {variant}",
        "vdd": spice_number(c.vdd), "td": spice_number(T_DELAY), "pin_params": pin_params,
        "models": str(kit.models_lib()), "section": c.section, "netlist": str(netlist.resolve()),
        "temp": spice_number(c.temp), "input_sources": sources, "ports": " ".join(ports),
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


def characterise(cell: str, corner: str, variant: str, build: Path, run_dir: Path,
                 refine: int = 0) -> Path:
    """Run the session and write build/char/<variant>/<corner>/<cell>.json."""
    full = kit.full_name(cell)
    c = kit.corner_of(corner)
    label = f"{full} {corner} {variant}"
    # A failed run leaves no result of an earlier run behind as if it were this one's.
    result_path(build, variant, corner, cell).unlink(missing_ok=True)
    header = liberty.read_kit_header(kit.kit_liberty(corner))
    th = Thresholds.from_header(header)
    netlist = netlist_path(cell, variant, build)
    p = plan(cell, corner, refine)
    outputs = p["outputs"]
    if len(outputs) != 1:
        raise OlraError(f"{label}: one output expected, found {outputs}")
    out = outputs[0]
    control: list[str] = []
    index: list[tuple] = []          # what each point is
    k = 0
    for a, arc in enumerate(p["arcs"]):
        for s, st in enumerate(arc["states"]):
            for i, slew in enumerate(arc["index_1"]):
                for j, load in enumerate(arc["index_2"]):
                    pt = sizing(slew * 1e-9, load * 1e-12, th)
                    alters = _levels(p["inputs"], c.vdd, arc["pin"], st["side"])
                    alters.update(ramp=pt.ramp, win=pt.win, cload=load * 1e-12)
                    analysis = f"tran {spice_number(pt.tmax)} {spice_number(pt.tstop)} 0 " \
                               f"{spice_number(pt.tmax)}"
                    meas = arc_meas(node(arc["pin"]), node(out), st["sense"], c.vdd, pt, th)
                    control += point_block(k, alters, analysis, meas, ARC_NAMES)
                    index.append(("arc", a, s, i, j, pt))
                    k += 1
    for state in p["leakage"]:
        alters = _levels(p["inputs"], c.vdd, None, state)
        control += point_block(k, alters, "op", ["let ileak = -i(vdd)"], LEAK_NAMES)
        index.append(("leak", state))
        k += 1
    deck = _deck(cell, corner, variant, netlist, p["inputs"], out, control)
    timeout = SECONDS_TO_LOAD + SECONDS_A_POINT * k
    names = [ARC_NAMES if what[0] == "arc" else LEAK_NAMES for what in index]
    values = run_deck(deck, run_dir, label, names, timeout)
    return _write(p, index, values, c, th, build, variant, corner, label)


def _write(p: dict, index: list[tuple], values: list[dict[str, float]], c, th: Thresholds,
           build: Path, variant: str, corner: str, label: str) -> Path:
    arcs = [dict(arc) for arc in p["arcs"]]
    for arc in arcs:
        arc["points"] = [[[None] * len(arc["index_2"]) for _ in arc["index_1"]]
                         for _ in arc["states"]]
    leakage = []
    for what, v in zip(index, values):
        if what[0] == "arc":
            _, a, s, i, j, pt = what
            sense = arcs[a]["states"][s]["sense"]
            check_settled(v, sense, c.vdd, f"{label} {arcs[a]['pin']} point ({i},{j})")
            arcs[a]["points"][s][i][j] = {**{n: v[n] for n in ARC_NAMES},
                                          "ramp": pt.ramp, "win": pt.win}
        else:
            if not math.isfinite(v["ileak"]):
                raise OlraError(f"{label}: leakage state {liberty.when_of(what[1])} is not a number")
            leakage.append({"state": what[1], "when": liberty.when_of(what[1]), "ileak": v["ileak"]})
    result = {"cell": p["cell"], "corner": corner, "variant": variant, "vdd": c.vdd,
              "temp": c.temp, "thresholds": th.__dict__, "inputs": p["inputs"],
              "outputs": p["outputs"], "arcs": arcs, "leakage": leakage}
    path = result_path(build, variant, corner, p["cell"])
    return write_atomic(path, json.dumps(result, indent=1), "characterisation")
