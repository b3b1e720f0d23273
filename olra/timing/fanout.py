"""The fan-out bench: weak cells driving real input pins with no wire, OpenSTA with each written
Liberty against ngspice on the same variant's netlists."""
from __future__ import annotations

import math
import os
from dataclasses import dataclass
from pathlib import Path

from ..cells import delivered, liberty_model
from ..cells.extract import netlist_path
from ..core import jobs, kit, sta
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
STEP = 1e-12
SETTLED = 0.002                      # share of vdd from a rail at each window's end
SECONDS_TO_RUN = 600


@dataclass(frozen=True)
class End:
    port: str                        # the output port that report_checks runs to
    node: str                        # the deck node of the end
    pins: tuple                      # the pins that the path passes, from in to the end


@dataclass(frozen=True)
class Netlist:
    name: str                        # sta/<name>.v and its module, the report's path column
    figure: str                      # signoff's figure is <figure>_<variant>
    title: str
    cells: tuple                     # instance, cell, input net, output net
    nodes: tuple                     # in, then each stage's output along the timed path
    ends: dict
    window: float                    # s after each input ramp


def chain(name: str, figure: str, stages: int, side_cell: str, sides: int,
          window: float) -> Netlist:
    """Stages of inv_1 from port in, each net holding `sides` side pins and the next stage's A
    pin, then inv_1 uend and inv_1 uload into port out; timed from in to uend/A."""
    cells, net_in, pins = [], "in", ["in"]
    for s in range(1, stages + 1):
        net = f"n{s}"
        cells.append((f"u{s}", "inv_1", net_in, net))
        cells += [(f"l{s}_{k}", side_cell, net, f"x{s}_{k}") for k in range(1, sides + 1)]
        pins += [f"u{s}/A", f"u{s}/Y"]
        net_in = net
    cells += [("uend", "inv_1", net_in, "nend"), ("uload", "inv_1", "nend", "out")]
    nodes = ("in", *(f"n{s}" for s in range(1, stages + 1)), "nend", "out")
    title = (f"{stages} inv_1 stages, each into {sides} {side_cell} and the next, "
             "then two inv_1")
    return Netlist(name, figure, title, tuple(cells), nodes,
                   {"uend/A": End("out", net_in, (*pins, "uend/A"))}, window)


# The slowest edge of the fan-out path (out1 rising, about 0.5 ns from 20 to 80 %) settles within
# a 2 ns window, and the FO4 chain's edges are far faster. The fan-out chain's slowest edges are
# as slow, but the last of them reaches uend/A near 1.4 ns, so it takes 2.5 ns. At that window's
# end every node of the rc deck was within 0.5 mV of its rail, against a band of 3.6 mV. A 1 ps
# step moved no figure of the fan-out path by more than 0.05 % against 0.25 ps (run FAN-2). On
# the rc chains, halving it moved the arrival at uend/A by up to 0.026 % (run FAN-6).
WINDOW_FANOUT = 2e-9
WINDOW_FO4 = 2e-9
WINDOW_CHAIN = 2.5e-9
FANOUT = Netlist(
    "fanout", "path_fanout", "inv_1 into five buf_8 and two inv_1",
    (("u1", "inv_1", "in", "out1"),
     *((f"b{k}", "buf_8", "out1", f"x{k}") for k in range(1, 6)),
     ("uend", "inv_1", "out1", "n2"), ("uload", "inv_1", "n2", "out")),
    ("in", "out1", "n2", "out"),
    {"out1": End("out1", "out1", ("in", "u1/A", "u1/Y", "out1")),
     "out": End("out", "out", ("in", "u1/A", "u1/Y", "uend/A", "uend/Y", "uload/A", "uload/Y",
                               "out"))},
    WINDOW_FANOUT)
FO4_CHAIN = chain("fo4_chain", "path_fo4", 6, "inv_1", 3, WINDOW_FO4)
FANOUT_CHAIN = chain("fanout_chain", "path_chain", 4, "buf_8", 5, WINDOW_CHAIN)
NETLISTS = {n.name: n for n in (FANOUT, FO4_CHAIN, FANOUT_CHAIN)}


def _flip(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


def node_edge(netlist: Netlist, node: str, edge: str) -> str:
    """The edge of a deck node when port in takes `edge`: every stage inverts."""
    return edge if netlist.nodes.index(node) % 2 == 0 else _flip(edge)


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


def _names(netlist: Netlist) -> list[str]:
    nodes = netlist.nodes
    names = []
    for k in (1, 2):
        names += [f"s{k}_{n}" for n in nodes] + [f"v{k}_{n}" for n in nodes[1:]]
        names += [f"a{k}_{n}" for n in nodes[1:]]
    return names


def _meas(netlist: Netlist, corner: Corner, ramp: float) -> list[str]:
    th = corner.thresholds
    v = lambda share: spice_number(share * corner.vdd)
    lines = []
    for k, edge in enumerate(EDGES, 1):
        end = T_DELAY + k * (ramp + netlist.window)
        trig = th.input_rise if edge == "rise" else th.input_fall
        for node in netlist.nodes:
            e = node_edge(netlist, node, edge)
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


def deck(netlist: Netlist, build: Path, variant: str, corner: Corner, step: float = STEP) -> str:
    th = corner.thresholds
    ramp = th.ramp(INPUT_SLEW)
    tstop = T_DELAY + 2 * (ramp + netlist.window) + 2 * step
    cells = sorted({cell for _, cell, _, _ in netlist.cells})
    includes = [f'.include "{netlist_path(c, variant, build).resolve()}"' for c in cells]
    includes = list(dict.fromkeys(includes))
    lines = []
    for inst, cell, net_in, net_out in netlist.cells:
        pin, opin, _ = liberty_model.cell_pins(cell, corner)
        lines.append(kit.instance(f"X{inst}", cell, {pin: net_in, opin: net_out}))
    analysis = f"tran {spice_number(step)} {spice_number(tstop)} 0 {spice_number(step)}"
    return fill("fanout.sp", {
        "title": f"{netlist.title}, corner {corner.name}, variant {variant}",
        "vdd": spice_number(corner.vdd), "ramp": spice_number(ramp), "td": spice_number(T_DELAY),
        "win": spice_number(netlist.window), "models": str(kit.models_lib()),
        "section": corner.section, "includes": "\n".join(includes),
        "temp": spice_number(corner.temp), "cells": "\n".join(lines),
        "control": "\n".join(point_block(0, {}, analysis, _meas(netlist, corner, ramp),
                                         _names(netlist)))})


def simulate(netlist: Netlist, build: Path, variant: str, corner: Corner,
             step: float = STEP) -> dict:
    """{edge: {node: {"arrival", "slew"}}} (s) of the deck's nodes, arrivals from in at 50 %."""
    label = f"{netlist.name} {variant} {corner.name}"
    values = run_deck(deck(netlist, build, variant, corner, step),
                      Path(build) / "run" / f"{netlist.name}-{variant}", label,
                      [_names(netlist)], SECONDS_TO_RUN)[0]
    return read_values(netlist, values, corner, label)


def read_values(netlist: Netlist, values: dict[str, float], corner: Corner, label: str) -> dict:
    """The deck's figures by edge and node; a node off its new rail at its window's end, or a
    figure not positive and finite, fails."""
    th = corner.thresholds
    out = {}
    for k, edge in enumerate(EDGES, 1):
        found = {}
        for node in netlist.nodes:
            if node != "in":
                rail = corner.vdd if node_edge(netlist, node, edge) == "rise" else 0.0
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


def ports(netlist: Netlist) -> list[str]:
    return list(dict.fromkeys(end.port for end in netlist.ends.values()))


def time_ends(netlist: Netlist, lib_path: Path, run_dir: Path) -> dict:
    """{end: {edge: {"arrival", "slew", "edge"}}} (s) of the netlist's paths in sta/fanout.tcl,
    from in."""
    if not Path(lib_path).is_file():
        raise OlraError(f"fan-out timing: missing Liberty {lib_path}")
    clean = {k: v for k, v in os.environ.items() if not k.startswith("OLRA_")}
    out = sta.run_sta(STA_SCRIPT, Path(run_dir),
                      {"OLRA_LIBERTY": str(Path(lib_path).resolve()),
                       "OLRA_DESIGN": netlist.name, "OLRA_ENDS": " ".join(ports(netlist))},
                      base=clean)
    return read_report(netlist, out,
                       f"OpenSTA {netlist.name} timing ({Path(run_dir) / 'sta.out'})")


def read_report(netlist: Netlist, out: str, where: str) -> dict:
    """The ends' paths of one run's output; a missing port, edge or pin fails."""
    units = "\n".join(line for line in out.splitlines() if line.strip().startswith("time "))
    parts: dict[str, list[str]] = {}
    port = None
    for line in out.splitlines():
        if line.startswith("@olra end "):
            port = line.split()[2]
            if port in parts:
                raise OlraError(f"{where}: end {port} reported twice")
            parts[port] = []
        elif port is not None:
            parts[port].append(line)
    got = {}
    for name, end in netlist.ends.items():
        if end.port not in parts:
            raise OlraError(f"{where}: no path to {end.port}")
        pins = list(end.pins)
        found = sta.read_paths(units + "\n" + "\n".join(parts[end.port]), pins,
                               f"{where}, to {end.port}")
        got[name] = {}
        for edge in EDGES:
            path = found.get(edge, {})
            missing = [p for p in pins if p not in path]
            if missing:
                raise OlraError(f"{where}: the {edge} path to {end.port} misses "
                                f"{', '.join(missing)}")
            check_input_slew(path["in"]["slew"], f"{where}, {edge}", at="in")
            last = path[pins[-1]]
            wanted = node_edge(netlist, end.node, edge)
            if last["edge"] != wanted:
                raise OlraError(f"{where}: the {edge} path reaches {name} on its {last['edge']} "
                                f"edge, not its {wanted} edge")
            got[name][edge] = {"arrival": last["arrival"] - path["in"]["arrival"],
                               "slew": last["slew"], "edge": last["edge"]}
    return got


# the step


def liberty_path(build: Path, variant: str) -> Path:
    return Path(build) / "lib" / variant / f"olra_{CORNER}.lib"


def compare(netlist: Netlist, timed: dict, spice: dict, variant: str) -> list[dict]:
    rows = []
    for name, end in netlist.ends.items():
        for edge in EDGES:
            mine, ref = timed[name][edge], spice[edge][end.node]
            rows.append({"path": netlist.name, "variant": variant, "end": name, "edge": edge,
                         "end_edge": node_edge(netlist, end.node, edge),
                         "sta_ps": mine["arrival"] * 1e12, "ngspice_ps": ref["arrival"] * 1e12,
                         "error_pct": check.error_pct(mine["arrival"], ref["arrival"]),
                         "sta_slew_ps": mine["slew"] * 1e12, "ngspice_slew_ps": ref["slew"] * 1e12,
                         "corner": CORNER})
    return rows


def time_one(netlist: Netlist, build: Path, variant: str, corner: Corner) -> list[dict]:
    """One netlist in one variant: ngspice, then OpenSTA, as report rows."""
    spice = simulate(netlist, build, variant, corner)
    timed = time_ends(netlist, liberty_path(build, variant),
                      Path(build) / "run" / f"{netlist.name}-{variant}-sta")
    return compare(netlist, timed, spice, variant)


def run(build: Path, corner: Corner) -> Path:
    """olra fanout: each netlist in each delivered tt variant in ngspice and in OpenSTA with its
    written Liberty; writes build/report/fanout.csv."""
    build = Path(build)
    if corner.name != CORNER:
        raise OlraError(f"the fan-out path is timed at {CORNER}, not {corner.name}")
    report = build / "report" / REPORT
    report.unlink(missing_ok=True)

    # heaviest decks first: the fan-out chain's twenty buf_8 and longer window make its runs
    # the longest by far
    todo = [jobs.Job(f"{n.name}-{v}", time_one, (n, build, v, corner),
                     weight=len(n.cells) * n.window)
            for n in NETLISTS.values() for v in variants()]
    done = jobs.run(todo)
    rows = [row for job in todo for row in done[job.name]]
    return write_atomic(report, csv_text(rows, (
        "Fan-out bench at tt, no wire, each net joining pins: the fan-out path (inv_1 into five "
        "buf_8 A pins, an inv_1 A pin and port out1; arrival at out1 and out), the FO4 chain (six "
        "inv_1 stages, each into three inv_1 and the next) and the fan-out chain (four inv_1 "
        "stages, each into five buf_8 and the next; arrival at uend/A for both chains). OpenSTA "
        "(each delivered variant's written Liberty, set_input_transition 0.05, set_load 0) "
        "against ngspice (that variant's netlists), arrival from in: generated by olra fanout")),
        "fan-out report")


def figures(build: Path) -> dict[str, float]:
    """<figure>_<variant> of each netlist: the worst |error| over its ends and both edges."""
    path = Path(build) / "report" / REPORT
    rows = read_rows(path, "olra fanout")
    wanted = os.environ.get("SIGNOFF_CORNER")
    errors: dict[str, dict] = {}
    for r in rows:
        key = (r.get("path"), r.get("end"), r.get("edge"))
        netlist = NETLISTS.get(key[0])
        if netlist is None or key[1] not in netlist.ends or key[2] not in EDGES:
            raise OlraError(f"{path}: a row of path {key[0]}, end {key[1]}, edge {key[2]}")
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
    for netlist in NETLISTS.values():
        for v in variants():
            got = errors.get(v, {})
            keys = [(netlist.name, end, edge) for end in netlist.ends for edge in EDGES]
            missing = [" ".join(k) for k in keys if k not in got]
            if missing:
                raise OlraError(f"{path}: {v} has no row of {', '.join(missing)}")
            out[f"{netlist.figure}_{v}"] = max(abs(got[k]) for k in keys)
    return out
