"""The fan-out path: a weak cell driving real input pins with no wire, OpenSTA with each written
Liberty against ngspice on the same variant's netlists."""
from __future__ import annotations

import math
import os
from pathlib import Path

from ..cells import delivered, liberty_model
from ..cells.extract import netlist_path
from ..core import kit, sta
from ..core.corner import Corner
from ..core.errors import OlraError
from ..core.files import csv_text, read_rows, write_atomic
from ..core.measure import T_DELAY
from ..core.spice import fill, point_block, run_deck, spice_number
from ..wires import check
from .path_design import INPUT_SLEW, check_input_slew

CORNER = "tt"
VARIANTS = delivered.VARIANTS
EDGES = ("rise", "fall")             # the edge at port in
REPORT = "fanout.csv"
STA_SCRIPT = sta.STA_DIR / "fanout.tcl"

# sta/fanout.v: instance, cell, input net, output net
CELLS = (("u1", "inv_1", "in", "out1"),
         *((f"b{k}", "buf_8", "out1", f"x{k}") for k in range(1, 6)),
         ("uend", "inv_1", "out1", "n2"), ("uload", "inv_1", "n2", "out"))
# each timed end with the pins that its report_checks path passes, and its node in the deck
ENDS = {"out1": ("in", "u1/A", "u1/Y", "out1"),
        "out": ("in", "u1/A", "u1/Y", "uend/A", "uend/Y", "uload/A", "uload/Y", "out")}
NODES = ("in", "out1", "n2", "out")

# The slowest edge (out1 rising, about 0.5 ns from 20 to 80 %) settles within a 2 ns window; a
# 1 ps step moved no figure by more than 0.05 % against 0.25 ps (run FAN-2)
WINDOW = 2e-9
STEP = 1e-12
SETTLED = 0.002                      # share of vdd from a rail at each window's end
SECONDS_TO_RUN = 600


def _flip(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


def node_edge(node: str, edge: str) -> str:
    """The edge of a deck node when port in takes `edge`: every stage inverts."""
    return edge if NODES.index(node) % 2 == 0 else _flip(edge)


def variants(delivered_list: Path = delivered.LIST) -> list[str]:
    """Every variant with a delivered tt pair that keeps inv_1 and buf_8; one that leaves either
    out fails."""
    out = []
    for v in VARIANTS:
        if not delivered.is_delivered(v, CORNER, delivered_list):
            continue
        gone = [c for c in ("inv_1", "buf_8") if c in delivered.left_out(v, CORNER, delivered_list)]
        if gone:
            raise OlraError(f"fan-out path: {v}/{CORNER} leaves {', '.join(gone)} out")
        out.append(v)
    if not out:
        raise OlraError(f"fan-out path: no delivered {CORNER} pair")
    return out


# ngspice


def _names() -> list[str]:
    names = []
    for k in (1, 2):
        names += [f"s{k}_{n}" for n in NODES] + [f"v{k}_{n}" for n in NODES[1:]]
        names += [f"a{k}_{n}" for n in NODES[1:]]
    return names


def _meas(corner: Corner, ramp: float) -> list[str]:
    th = corner.thresholds
    v = lambda share: spice_number(share * corner.vdd)
    lines = []
    for k, edge in enumerate(EDGES, 1):
        end = T_DELAY + k * (ramp + WINDOW)
        trig = th.input_rise if edge == "rise" else th.input_fall
        for node in NODES:
            e = node_edge(node, edge)
            word = "RISE" if e == "rise" else "FALL"
            low, high = ((th.slew_lower_rise, th.slew_upper_rise) if e == "rise"
                         else (th.slew_upper_fall, th.slew_lower_fall))
            lines.append(f"meas tran s{k}_{node} TRIG v({node}) VAL={v(low)} {word}=1 "
                         f"TARG v({node}) VAL={v(high)} {word}=1")
            if node == "in":
                continue
            targ = th.output_rise if e == "rise" else th.output_fall
            lines.append(f"meas tran a{k}_{node} TRIG v(in) VAL={v(trig)} {edge.upper()}=1 "
                         f"TARG v({node}) VAL={v(targ)} {word}=1")
            lines.append(f"meas tran v{k}_{node} FIND v({node}) AT={spice_number(end)}")
    return lines


def simulate(build: Path, variant: str, corner: Corner) -> dict:
    """{edge: {node: {"arrival", "slew"}}} (s) of the deck's nodes, arrivals from in at 50 %."""
    label = f"fan-out path {variant} {corner.name}"
    th = corner.thresholds
    ramp = th.ramp(INPUT_SLEW)
    tstop = T_DELAY + 2 * (ramp + WINDOW) + 2 * STEP
    cells = sorted({cell for _, cell, _, _ in CELLS})
    includes = [f'.include "{netlist_path(c, variant, build).resolve()}"' for c in cells]
    includes = list(dict.fromkeys(includes))
    lines = []
    for inst, cell, net_in, net_out in CELLS:
        pin, opin, _ = liberty_model.cell_pins(cell, corner)
        lines.append(kit.instance(f"X{inst}", cell, {pin: net_in, opin: net_out}))
    names = _names()
    analysis = f"tran {spice_number(STEP)} {spice_number(tstop)} 0 {spice_number(STEP)}"
    deck = fill("fanout.sp", {
        "title": f"inv_1 into five buf_8 and two inv_1, corner {corner.name}, variant {variant}",
        "vdd": spice_number(corner.vdd), "ramp": spice_number(ramp), "td": spice_number(T_DELAY),
        "win": spice_number(WINDOW), "models": str(kit.models_lib()), "section": corner.section,
        "includes": "\n".join(includes), "temp": spice_number(corner.temp),
        "cells": "\n".join(lines),
        "control": "\n".join(point_block(0, {}, analysis, _meas(corner, ramp), names))})
    values = run_deck(deck, Path(build) / "run" / f"fanout-{variant}", label, [names],
                      SECONDS_TO_RUN)[0]
    return read_values(values, corner, label)


def read_values(values: dict[str, float], corner: Corner, label: str) -> dict:
    """The deck's figures by edge and node; a node off its new rail at its window's end, or a
    figure not positive and finite, fails."""
    th = corner.thresholds
    out = {}
    for k, edge in enumerate(EDGES, 1):
        found = {}
        for node in NODES:
            if node != "in":
                rail = corner.vdd if node_edge(node, edge) == "rise" else 0.0
                at_end = values[f"v{k}_{node}"]
                if not abs(at_end - rail) <= SETTLED * corner.vdd:
                    raise OlraError(f"{label}: {node} at {at_end:.4g} V at the end of the {edge} "
                                    f"window, not within {SETTLED * 100:.1f} % of {rail:g} V")
            arrival = values[f"a{k}_{node}"] if node != "in" else 0.0
            slew = th.table_slew(values[f"s{k}_{node}"])
            for what, x in (("arrival", arrival), ("slew", slew)):
                if not math.isfinite(x) or x < 0 or (x == 0 and (node != "in" or what == "slew")):
                    raise OlraError(f"{label}: {node} {edge} {what} is {x}")
            found[node] = {"arrival": arrival, "slew": slew}
        check_input_slew(found["in"]["slew"], f"{label}, {edge}", at="in")
        out[edge] = found
    return out


# OpenSTA


def time_ends(lib_path: Path, run_dir: Path) -> dict:
    """{end: {edge: {"arrival", "slew", "edge"}}} (s) of sta/fanout.tcl's paths, from in."""
    if not Path(lib_path).is_file():
        raise OlraError(f"fan-out timing: missing Liberty {lib_path}")
    clean = {k: v for k, v in os.environ.items() if not k.startswith("OLRA_")}
    out = sta.run_sta(STA_SCRIPT, Path(run_dir),
                      {"OLRA_LIBERTY": str(Path(lib_path).resolve())}, base=clean)
    return read_report(out, f"OpenSTA fan-out timing ({Path(run_dir) / 'sta.out'})")


def read_report(out: str, where: str) -> dict:
    """The two ends' paths of one run's output; a missing end, edge or pin fails."""
    units = "\n".join(line for line in out.splitlines() if line.strip().startswith("time "))
    parts: dict[str, list[str]] = {}
    end = None
    for line in out.splitlines():
        if line.startswith("@olra end "):
            end = line.split()[2]
            if end in parts:
                raise OlraError(f"{where}: end {end} reported twice")
            parts[end] = []
        elif end is not None:
            parts[end].append(line)
    got = {}
    for name, pins in ENDS.items():
        if name not in parts:
            raise OlraError(f"{where}: no path to {name}")
        found = sta.read_paths(units + "\n" + "\n".join(parts[name]), list(pins),
                               f"{where}, to {name}")
        got[name] = {}
        for edge in EDGES:
            path = found.get(edge, {})
            missing = [p for p in pins if p not in path]
            if missing:
                raise OlraError(f"{where}: the {edge} path to {name} misses {', '.join(missing)}")
            check_input_slew(path["in"]["slew"], f"{where}, {edge}", at="in")
            last = path[pins[-1]]
            if last["edge"] != node_edge(name, edge):
                raise OlraError(f"{where}: the {edge} path reaches {name} on its {last['edge']} "
                                f"edge, not its {node_edge(name, edge)} edge")
            got[name][edge] = {"arrival": last["arrival"] - path["in"]["arrival"],
                               "slew": last["slew"], "edge": last["edge"]}
    return got


# the step


def liberty_path(build: Path, variant: str) -> Path:
    return Path(build) / "lib" / variant / f"olra_{CORNER}.lib"


def compare(timed: dict, spice: dict, variant: str) -> list[dict]:
    rows = []
    for end in ENDS:
        for edge in EDGES:
            mine, ref = timed[end][edge], spice[edge][end]
            rows.append({"variant": variant, "end": end, "edge": edge,
                         "end_edge": node_edge(end, edge),
                         "sta_ps": mine["arrival"] * 1e12, "ngspice_ps": ref["arrival"] * 1e12,
                         "error_pct": check.error_pct(mine["arrival"], ref["arrival"]),
                         "sta_slew_ps": mine["slew"] * 1e12, "ngspice_slew_ps": ref["slew"] * 1e12,
                         "corner": CORNER})
    return rows


def run(build: Path, corner: Corner) -> Path:
    """olra fanout: each delivered tt variant in ngspice and in OpenSTA with its written Liberty;
    writes build/report/fanout.csv."""
    build = Path(build)
    if corner.name != CORNER:
        raise OlraError(f"the fan-out path is timed at {CORNER}, not {corner.name}")
    report = build / "report" / REPORT
    report.unlink(missing_ok=True)
    rows = []
    for v in variants():
        spice = simulate(build, v, corner)
        timed = time_ends(liberty_path(build, v), build / "run" / f"fanout-{v}-sta")
        rows += compare(timed, spice, v)
    return write_atomic(report, csv_text(rows, (
        "Fan-out path at tt: inv_1 into five buf_8 A pins, an inv_1 A pin and port out1, no wire; "
        "OpenSTA (each delivered variant's written Liberty, set_input_transition 0.05, set_load 0) "
        "against ngspice (that variant's netlists), arrival at out1 and out from in: generated by "
        "olra fanout")), "fan-out report")


def figures(build: Path) -> dict[str, float]:
    """path_fanout_<variant>: the worst |error| over both ends and edges of each variant."""
    path = Path(build) / "report" / REPORT
    rows = read_rows(path, "olra fanout")
    wanted = os.environ.get("SIGNOFF_CORNER")
    errors: dict[str, dict] = {}
    for r in rows:
        key = (r.get("end"), r.get("edge"))
        if key[0] not in ENDS or key[1] not in EDGES:
            raise OlraError(f"{path}: a row of end {key[0]}, edge {key[1]}")
        try:
            e = float(r["error_pct"])
        except (KeyError, TypeError, ValueError):
            raise OlraError(f"{path}: {r.get('variant')} {key} has no error") from None
        if not math.isfinite(e) or key in errors.setdefault(r["variant"], {}):
            raise OlraError(f"{path}: {r['variant']} {key} is {r['error_pct']} or twice")
        if wanted is not None and r.get("corner") != wanted:
            raise OlraError(f"SIGNOFF_CORNER is {wanted}; the fan-out path ran at {r.get('corner')}")
        errors[r["variant"]][key] = e
    out = {}
    for v in variants():
        got = errors.get(v, {})
        missing = [f"{end} {edge}" for end in ENDS for edge in EDGES if (end, edge) not in got]
        if missing:
            raise OlraError(f"{path}: {v} has no row of {', '.join(missing)}")
        out[f"path_fanout_{v}"] = max(abs(e) for e in got.values())
    return out
