"""The buffered met2 path: OpenSTA with OLRA's Liberty and SPEF against ngspice, and its SDF."""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from ..cells import delivered
from ..core import kit
from ..wires import rctree, reduce, routes, scope, spef, check as wires
from ..core.errors import OlraError
from ..cells.extract import netlist_path
from ..wires.route_extract import read_route
from ..core.files import csv_text, read_rows, write_atomic
from ..core.measure import C_SELF, R_EST, T_DELAY, Thresholds
from ..core.spice import fill, point_block, run_deck, spice_number
from ..cells import liberty_model
from ..core import liberty_header

LAYER = "met2"
SEGMENT_UM = 1000
CORNER = "tt"                    # the route is specified at tt (architecture 4.8)
VARIANTS = ("rc", "c")           # the first whose delivered list holds every arc of the cells
INPUT_SLEW = 50e-12              # s, set_input_transition 0.05 of sta/path.tcl
MODEL = "pi3"                    # the gated model; pi1 and elmore are reported where in scope
# OpenSTA's delay calculators: the first is 3.1.0's default and the gated one; arnoldi is reported
# beside it on the gated model and Liberty
CALCULATORS = ("dmp_ceff_elmore", "arnoldi")
# the input slew OpenSTA reports at u0/A, and ngspice measures, must be INPUT_SLEW this closely
SLEW_MATCH = 1e-3
SDF_TOLERANCE = 1e-3             # the read-back SDF times the path within 0.1 %
DESIGN = "olra_path"
EDGES = ("rise", "fall")         # the input's edge at u0/A
# the receiver input must sit this close to its rail (share of vdd) at each window's end
SETTLED = 0.002
# each window is WINDOW_DELAYS guessed path delays long (the guess runs about 1.5 times the path,
# and every pin must settle); the maximum step is 1 / STEPS_PER_DELAY of the quickest stage's guess
WINDOW_DELAYS = 2
STEPS_PER_DELAY = 200
SECONDS_TO_LOAD = 120
SECONDS_TO_RUN = 1200
REPORT = "path.csv"
STAGE_REPORT = "path_stages.csv"
STA_SCRIPT = spef.STA_DIR / "path.tcl"
VERILOG = spef.STA_DIR / "path.v"


@dataclass(frozen=True)
class Stage:
    inst: str
    cell: str
    net_in: str
    net_out: str


# sta/path.v, in path order
STAGES = (Stage("u0", "clkbuf_4", "in", "n1"), Stage("u1", "buf_8", "n1", "n2"),
          Stage("u2", "buf_8", "n2", "n3"), Stage("u3", "buf_8", "n3", "n4"),
          Stage("u4", "inv_1", "n4", "out"))
NETS = ("n1", "n2", "n3", "n4")
CELLS = tuple(dict.fromkeys(s.cell for s in STAGES))


@dataclass(frozen=True)
class Pin:
    name: str          # u1/A
    node: str          # ngspice node
    kind: str          # input or output
    edge: dict         # input edge -> this pin's edge


def _flip(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


def pins(corner: str = CORNER) -> list[Pin]:
    """Every pin from u0/A to u4/A, with its ngspice node and its edge for each input edge."""
    out = []
    edge = {e: e for e in EDGES}
    for k, stage in enumerate(STAGES):
        pin, opin, sense = wires.cell_pins(stage.cell, corner)
        node = "in" if k == 0 else f"{stage.net_in}_{wire_load()}"
        out.append(Pin(f"{stage.inst}/{pin}", node, "input", dict(edge)))
        if stage.net_out == "out":
            break
        if sense == "negative_unate":
            edge = {e: _flip(v) for e, v in edge.items()}
        out.append(Pin(f"{stage.inst}/{opin}", f"{stage.net_out}_n0", "output", dict(edge)))
    return out


def wire_load() -> str:
    return f"n{rctree.SEGMENTS}"


# the path's variant and its parts

def variant(build: Path, delivered_list: Path = delivered.LIST) -> str:
    """The first of rc, c whose tt pair is delivered, leaves none of the path's cells out and
    whose written Liberty holds every arc of them."""
    why = []
    for v in VARIANTS:
        if not delivered.is_delivered(v, CORNER, delivered_list):
            why.append(f"{v}: {v}/{CORNER} is not a delivered pair")
            continue
        out = [c for c in CELLS if c in delivered.left_out(v, CORNER, delivered_list)]
        if out:
            why.append(f"{v}: leaves {', '.join(out)} out")
            continue
        missing = missing_arcs(liberty_path(build, v))
        if missing:
            why.append(f"{v}: {liberty_path(build, v)} lacks {', '.join(missing)}")
            continue
        return v
    raise OlraError("no variant for the path: " + "; ".join(why))


def liberty_path(build: Path, variant_name: str) -> Path:
    return Path(build) / "lib" / variant_name / f"olra_{CORNER}.lib"


def missing_arcs(lib_path: Path) -> list[str]:
    """Arcs of the path's cells (cell/pin->output) that a Liberty lacks; a missing file fails."""
    if not Path(lib_path).is_file():
        raise OlraError(f"no Liberty {lib_path} (run olra liberty)")
    lib = liberty_model.read_library(lib_path)
    cells = {c.name: c for c in lib.cells}
    missing = []
    for cell in CELLS:
        pin, opin, _ = wires.cell_pins(cell, CORNER)
        found = cells.get(kit.full_name(cell))
        timed = set()
        if found is not None:
            for out in found.output_pins:
                if out.name == opin:
                    timed = {t.related_pin for t in out.timing}
        if pin not in timed:
            missing.append(f"{cell}/{pin}->{opin}")
    return missing


def segment(build: Path, cases: Path = routes.CASES) -> dict:
    """The route of every net: the 1000 um met2 test route's extraction."""
    found = [r for r in routes.read_table(cases)
             if r.layer == LAYER and r.length_um == SEGMENT_UM]
    if len(found) != 1:
        raise OlraError(f"no single {SEGMENT_UM} um {LAYER} route in {cases}/{routes.TABLE}")
    return read_route(build, found[0])


def segment_tree(data: dict) -> rctree.RCTree:
    return rctree.uniform(float(data["r_ohm"]), float(data["c_ff"]) * 1e-15,
                          name=data["route"])


# SPEF

def spef_file(build: Path, model: str) -> Path:
    return Path(build) / "spef" / "path" / f"{model}.spef"


def not_timed(model: str, length_um: float, scope_list: Path = scope.LIST) -> str | None:
    """Why a model is not timed on a net of the path (its stated length on met2 is shorter), or
    None."""
    pair = scope.pair(model, LAYER, scope_list)
    where = "olra/wires_scope.toml" if Path(scope_list) == scope.LIST else str(scope_list)
    if pair is None:
        return f"{model} on {LAYER} is outside the wire scope ({where})"
    if not pair.allows(length_um):
        return (f"{model} on {LAYER} is judged and written up to {pair.greatest_um:g} um "
                f"({where}), not {length_um:g} um")
    return None


def spef_text(tree: rctree.RCTree, model: str, comment: str, length_um: float,
              scope_list: Path = scope.LIST) -> str:
    """The four nets' *D_NETs of one model of the route; a model not stated at the route's
    length on met2 is refused."""
    why = not_timed(model, length_um, scope_list)
    if why:
        raise OlraError(f"path SPEF: {why}")
    reduced = reduce.reduce(tree, rctree.chain_load(tree), model)
    lines = [f"// {comment}", spef.header(DESIGN, "olra path"), ""]
    for stage, load in zip(STAGES, STAGES[1:]):
        opin = wires.cell_pins(stage.cell, CORNER)[1]
        ipin = wires.cell_pins(load.cell, CORNER)[0]
        lines += spef.d_net(reduced, stage.net_out, (f"{stage.inst}:{opin}",
                                                     kit.full_name(stage.cell)),
                            (f"{load.inst}:{ipin}", kit.full_name(load.cell)))
        lines.append("")
    return "\n".join(lines)


# ngspice

def _strength(cell: str) -> int:
    return kit.drive_strength(cell)


def timing(tree: rctree.RCTree, th: Thresholds) -> tuple[float, float, float, float]:
    """(ramp, window, maximum step, stop time) from a weak guess of each stage's delay: ln 2
    times R_EST over the drive on the wire and both pins, plus the wire's Elmore delay."""
    ramp = th.ramp(INPUT_SLEW)
    guesses = []
    for stage, load in zip(STAGES, STAGES[1:]):
        r_drive = R_EST / _strength(stage.cell)
        c_pins = C_SELF * (_strength(stage.cell) + _strength(load.cell))
        wire = tree.elmore(rctree.chain_load(tree)) \
            + tree.r_path(rctree.chain_load(tree)) * C_SELF * _strength(load.cell)
        guesses.append(math.log(2) * r_drive * (tree.c_total() + c_pins) + wire)
    expected = 0.5 * ramp + sum(guesses)
    win = WINDOW_DELAYS * expected
    tmax = min(guesses) / STEPS_PER_DELAY
    return ramp, win, tmax, T_DELAY + 2 * (ramp + win) + 2 * tmax


def _wire_lines(net: str) -> list[str]:
    n = rctree.SEGMENTS
    lines = [f"* {net}: {n} segments"]
    for i in range(n):
        lines.append(f"R{net}_{i} {net}_n{i} {net}_n{i + 1} {{rseg}}")
    lines.append(f"C{net}_0 {net}_n0 0 {{cseg/2}}")
    for i in range(1, n):
        lines.append(f"C{net}_{i} {net}_n{i} 0 {{cseg}}")
    lines.append(f"C{net}_{n} {net}_n{n} 0 {{cseg/2}}")
    return lines


def _cell_lines(corner: str) -> list[str]:
    lines = []
    for stage in STAGES:
        pin, opin, _ = wires.cell_pins(stage.cell, corner)
        net_in = "in" if stage.net_in == "in" else f"{stage.net_in}_{wire_load()}"
        net_out = "out" if stage.net_out == "out" else f"{stage.net_out}_n0"
        lines.append(kit.instance(f"X{stage.inst}", stage.cell, {pin: net_in, opin: net_out}))
    return lines


def _names(path_pins: list[Pin]) -> list[str]:
    names = []
    for k in (1, 2):
        for j, _ in enumerate(path_pins):
            names += [f"s{k}_{j}", f"v{k}_{j}"] + ([f"a{k}_{j}"] if j else [])
    return names


def _meas(path_pins: list[Pin], vdd: float, th: Thresholds, ramp: float, win: float) -> list[str]:
    v = lambda share: spice_number(share * vdd)
    ends = (T_DELAY + ramp + win, T_DELAY + 2 * (ramp + win))
    lines = []
    for k, edge in enumerate(EDGES, 1):
        into = "RISE" if edge == "rise" else "FALL"
        trig = th.input_rise if edge == "rise" else th.input_fall
        for j, p in enumerate(path_pins):
            pe = p.edge[edge]
            direction = "RISE" if pe == "rise" else "FALL"
            targ = th.input_rise if pe == "rise" else th.input_fall
            low, high = ((th.slew_lower_rise, th.slew_upper_rise) if pe == "rise"
                         else (th.slew_upper_fall, th.slew_lower_fall))
            if j:
                lines.append(f"meas tran a{k}_{j} TRIG v(in) VAL={v(trig)} {into}=1 "
                             f"TARG v({p.node}) VAL={v(targ)} {direction}=1")
            lines.append(f"meas tran s{k}_{j} TRIG v({p.node}) VAL={v(low)} {direction}=1 "
                         f"TARG v({p.node}) VAL={v(high)} {direction}=1")
            lines.append(f"meas tran v{k}_{j} FIND v({p.node}) AT={spice_number(ends[k - 1])}")
    return lines


def simulate(build: Path, variant_name: str, run_dir: Path, corner: str = CORNER,
             cases: Path = routes.CASES) -> dict:
    """The path in ngspice: per input edge, each pin's arrival (s, from u0/A at 50 %) and table
    slew (s)."""
    c = kit.corner_of(corner)
    label = f"path {variant_name} {corner}"
    header = liberty_header.read_kit_header(kit.kit_liberty(corner))
    th = Thresholds.from_header(header)
    if (th.input_rise, th.input_fall) != (th.output_rise, th.output_fall):
        raise OlraError(f"{label}: input and output delay thresholds differ; a path pin is both")
    data = segment(build, cases)
    tree = segment_tree(data)
    path_pins = pins(corner)
    ramp, win, tmax, tstop = timing(tree, th)
    segments = rctree.SEGMENTS
    includes = sorted({str(netlist_path(s.cell, variant_name, build).resolve())
                       for s in STAGES})
    meas = _meas(path_pins, c.vdd, th, ramp, win)
    names = _names(path_pins)
    analysis = f"tran {spice_number(tmax)} {spice_number(tstop)} 0 {spice_number(tmax)}"
    deck = fill("path.sp", {
        "title": f"clkbuf_4, 3 x buf_8, inv_1 on four {data['route']} nets, corner {corner}, "
                 f"variant {variant_name}",
        "vdd": spice_number(c.vdd), "ramp": spice_number(ramp), "td": spice_number(T_DELAY),
        "win": spice_number(win),
        "rseg": spice_number(float(data["r_ohm"]) / segments),
        "cseg": spice_number(float(data["c_ff"]) * 1e-15 / segments),
        "models": str(kit.models_lib()), "section": c.section,
        "includes": "\n".join(f'.include "{p}"' for p in includes),
        "temp": spice_number(c.temp), "cells": "\n".join(_cell_lines(corner)),
        "wires": "\n".join(line for net in NETS for line in _wire_lines(net)),
        "control": "\n".join(point_block(0, {}, analysis, meas, names))})
    values = run_deck(deck, run_dir, label, [names], SECONDS_TO_LOAD + SECONDS_TO_RUN)[0]
    return read_values(values, path_pins, c.vdd, th, label)


def read_values(values: dict[str, float], path_pins: list[Pin], vdd: float, th: Thresholds,
                label: str) -> dict:
    """{edge: {pin: {"arrival", "slew", "edge"}}} (s) from the deck's measurements. Each pin's
    edge is the rail it settles to at its window's end; a pin at neither rail, or a figure not
    positive and finite, fails."""
    out = {}
    for k, edge in enumerate(EDGES, 1):
        found = {}
        for j, p in enumerate(path_pins):
            at_end = values[f"v{k}_{j}"]
            if abs(at_end - vdd) <= SETTLED * vdd:
                settled = "rise"
            elif abs(at_end) <= SETTLED * vdd:
                settled = "fall"
            else:
                raise OlraError(f"{label}: {p.name} at {at_end:.4g} V, not within "
                                f"{SETTLED * 100:.1f} % of a rail at the {edge} window's end")
            arrival = values[f"a{k}_{j}"] if j else 0.0
            slew = th.table_slew(values[f"s{k}_{j}"])
            for name, x in (("arrival", arrival), ("slew", slew)):
                if not math.isfinite(x) or x < 0 or (x == 0 and (j or name == "slew")):
                    raise OlraError(f"{label}: {p.name} {edge} {name} is {x}")
            found[p.name] = {"arrival": arrival, "slew": slew, "edge": settled}
        check_input_slew(found[path_pins[0].name]["slew"], f"{label}, {edge}")
        out[edge] = found
    return out


# OpenSTA

_EDGE = re.compile(r"^@olra edge (rise|fall)\s*$")
_MARK = {"^": "rise", "v": "fall"}


def parse_report(out: str, path_pins: list[Pin], where: str) -> dict:
    """{edge: {pin: {"arrival", "slew", "edge"}}} (s) from report_checks; a pin missing, twice
    or on the wrong edge fails."""
    scale = None
    edge = None
    found: dict[str, dict] = {}
    names = [p.name for p in path_pins]
    for line in out.splitlines():
        m = spef._STA_TIME_UNIT.match(line)
        if m:
            scale = {"ps": 1e-12, "ns": 1e-9}[m.group(1)]
            continue
        m = _EDGE.match(line)
        if m:
            edge = m.group(1)
            if edge in found:
                raise OlraError(f"{where}: the {edge} path is reported twice")
            found[edge] = {}
            continue
        if edge is None:
            continue
        words = line.split()
        marks = [i for i, w in enumerate(words) if w in _MARK and i + 1 < len(words)
                 and words[i + 1] in names]
        if not marks:
            continue
        at = marks[0]
        pin = words[at + 1]
        if at < 3:
            raise OlraError(f"{where}: no slew, delay and time before {pin}: '{line.strip()}'")
        if scale is None:
            raise OlraError(f"{where}: OpenSTA printed no time unit")
        if pin in found[edge]:
            raise OlraError(f"{where}: {pin} twice on the {edge} path")
        try:
            slew, time = float(words[at - 3]), float(words[at - 1])
        except ValueError:
            raise OlraError(f"{where}: unparsed line '{line.strip()}'") from None
        found[edge][pin] = {"arrival": time * scale, "slew": slew * scale,
                            "edge": _MARK[words[at]]}
    for e in EDGES:
        if e not in found:
            raise OlraError(f"{where}: no {e} path")
        for p in path_pins:
            got = found[e].get(p.name)
            if got is None:
                raise OlraError(f"{where}: the {e} path does not reach {p.name}")
            if got["edge"] != p.edge[e]:
                raise OlraError(f"{where}: the {e} path reaches {p.name} on its {got['edge']} "
                                f"edge, not its {p.edge[e]} edge")
        check_input_slew(found[e][path_pins[0].name]["slew"], f"{where}, {e}")
    return found


def check_input_slew(slew: float, where: str) -> None:
    """The slew at u0/A is the path's input slew."""
    if not abs(slew / INPUT_SLEW - 1) <= SLEW_MATCH:
        raise OlraError(f"{where}: the input slew at {STAGES[0].inst} is {slew * 1e12:.4g} ps, "
                        f"not {INPUT_SLEW * 1e12:g} ps")


def parse_wire_caps(out: str, where: str) -> dict[str, float]:
    """report_net's wire capacitance (F) of each net."""
    caps: dict[str, float] = {}
    for net, (low, high) in spef.report_net_caps(out, where).items():
        # report_net prints six decimals of the library's unit (pF)
        if abs(high - low) > 1e-6 * 1e-12:
            raise OlraError(f"{where}: wire capacitance of {net} spans {low} to {high} F")
        caps[net] = low
    missing = [n for n in NETS if n not in caps]
    if missing:
        raise OlraError(f"{where}: no wire capacitance of {', '.join(missing)}")
    return caps


def time_path(lib_path: Path, run_dir: Path, spef_path: Path | None = None,
              sdf_in: Path | None = None, sdf_out: Path | None = None,
              calculator: str = CALCULATORS[0], corner: str = CORNER) -> dict:
    """One OpenSTA run of sta/path.tcl, through a SPEF (and writing the SDF) or through an SDF;
    {"pins": parse_report, "wire_c": parse_wire_caps}."""
    if (spef_path is None) == (sdf_in is None):
        raise OlraError("time the path through one of a SPEF and an SDF")
    if calculator not in CALCULATORS:
        raise OlraError(f"delay calculator {calculator} is not one of {', '.join(CALCULATORS)}")
    env = {"OLRA_LIBERTY": str(Path(lib_path).resolve()), "OLRA_DELAY_CALC": calculator}
    for what, path in (("Liberty", lib_path), ("SPEF", spef_path), ("SDF", sdf_in)):
        if path is not None and not Path(path).is_file():
            raise OlraError(f"path timing: missing {what} {path}")
    if spef_path is not None:
        if sdf_out is None:
            raise OlraError("path timing through a SPEF writes its SDF: give sdf_out")
        Path(sdf_out).parent.mkdir(parents=True, exist_ok=True)
        Path(sdf_out).unlink(missing_ok=True)
        env.update(OLRA_SPEF=str(Path(spef_path).resolve()),
                   OLRA_SDF_OUT=str(Path(sdf_out).resolve()))
    else:
        env["OLRA_SDF"] = str(Path(sdf_in).resolve())
    run_dir = Path(run_dir)
    # an environment of the caller's naming one of the two would choose the other mode
    clean = {k: v for k, v in os.environ.items() if not k.startswith("OLRA_")}
    out = spef.run_sta(STA_SCRIPT, run_dir, env, base=clean)
    where = f"OpenSTA path timing ({run_dir / 'sta.out'})"
    if f"@olra calculator {calculator}" not in out.splitlines():
        raise OlraError(f"{where}: OpenSTA did not confirm delay calculator {calculator}")
    got = {"pins": parse_report(out, pins(corner), where), "wire_c": parse_wire_caps(out, where)}
    if sdf_out is not None and not Path(sdf_out).is_file():
        raise OlraError(f"{where}: wrote no SDF {sdf_out}")
    return got


# the step

def receiver() -> str:
    return pins()[-1].name


def _delay(got: dict, edge: str) -> float:
    return got[edge][receiver()]["arrival"] - got[edge][pins()[0].name]["arrival"]


def compare(sta: dict, spice: dict) -> list[dict]:
    """Path delay of each input edge, OpenSTA against ngspice; each tool's receiver edge must be
    the same."""
    rows = []
    for edge in EDGES:
        mine, ref = sta[edge][receiver()], spice[edge][receiver()]
        if mine["edge"] != ref["edge"]:
            raise OlraError(f"input {edge}: OpenSTA's path reaches {receiver()} on its "
                            f"{mine['edge']} edge, ngspice's on its {ref['edge']} edge")
        rows.append({"edge": edge, "receiver_edge": ref["edge"],
                     "sta_ps": _delay(sta, edge) * 1e12, "ngspice_ps": _delay(spice, edge) * 1e12,
                     "error_pct": wires.error_pct(_delay(sta, edge), _delay(spice, edge))})
    return rows


def stage_rows(sta: dict, spice: dict) -> list[dict]:
    """Each pin's arrival and slew in both tools, and the stage's own delay (from the pin
    before)."""
    rows = []
    path_pins = pins()
    for edge in EDGES:
        for j, p in enumerate(path_pins):
            a, b = sta[edge][p.name], spice[edge][p.name]
            if a["edge"] != b["edge"]:
                raise OlraError(f"input {edge}: {p.name} on its {a['edge']} edge in OpenSTA, "
                                f"its {b['edge']} edge in ngspice")
            row = {"edge": edge, "pin": p.name, "pin_edge": b["edge"],
                   "sta_arrival_ps": a["arrival"] * 1e12,
                   "ngspice_arrival_ps": b["arrival"] * 1e12,
                   "sta_incr_ps": "", "ngspice_incr_ps": "", "incr_error_pct": "",
                   "sta_slew_ps": a["slew"] * 1e12, "ngspice_slew_ps": b["slew"] * 1e12,
                   "slew_error_pct": wires.error_pct(a["slew"], b["slew"])}
            if j:
                prev = path_pins[j - 1].name
                da = a["arrival"] - sta[edge][prev]["arrival"]
                db = b["arrival"] - spice[edge][prev]["arrival"]
                row.update(sta_incr_ps=da * 1e12, ngspice_incr_ps=db * 1e12,
                           incr_error_pct=wires.error_pct(da, db))
            rows.append(row)
    return rows


def check_wire_c(caps: dict[str, float], tree: rctree.RCTree, where: str) -> None:
    """OpenSTA's wire C of each net is the route's extracted C (report_net's six decimals)."""
    want = tree.c_total()
    for net, got in caps.items():
        if abs(got - want) > 0.5e-6 * 1e-12 + 1e-9 * want:
            raise OlraError(f"{where}: OpenSTA reads {got:.6g} F of wire C on {net}, the route "
                            f"holds {want:.6g} F")


def check_sdf(spef_timed: dict, sdf_timed: dict, where: str,
              tolerance: float = SDF_TOLERANCE) -> list[float]:
    """The SDF's path delay of each edge within the tolerance of the SPEF's; the errors (%)."""
    errors = []
    for edge in EDGES:
        a, b = _delay(sdf_timed, edge), _delay(spef_timed, edge)
        e = wires.error_pct(a, b)
        if not abs(e) <= tolerance * 100:
            raise OlraError(f"{where}: the read-back SDF times the {edge} path at "
                            f"{a * 1e12:.3f} ps, the SPEF at {b * 1e12:.3f} ps ({e:+.4f} %, "
                            f"past {tolerance * 100:g} %)")
        errors.append(e)
    return errors


def configurations(variant_name: str) -> list[tuple[str, str, str]]:
    """(library, model, calculator) of each timing: OLRA's Liberty with every model, the gated
    model with each other calculator, and the kit's Liberty with the gated model."""
    olra = f"olra_{variant_name}"
    out = [(olra, model, CALCULATORS[0]) for model in reduce.MODELS]
    out += [(olra, MODEL, calc) for calc in CALCULATORS[1:]]
    return out + [("kit", MODEL, CALCULATORS[0])]


def clear(build: Path) -> None:
    """The reports, SPEF and SDF of an earlier run, so that none outlives its timing."""
    build = Path(build)
    for name in (REPORT, STAGE_REPORT):
        (build / "report" / name).unlink(missing_ok=True)
    for old in [*(build / "sdf").glob("path-*.sdf"), *(build / "spef" / "path").glob("*.spef")]:
        old.unlink()


def run(build: Path, corner: str = CORNER, cases: Path = routes.CASES) -> Path:
    """olra path: ngspice, then OpenSTA in each configuration; every SDF written is read back.
    Writes build/report/path.csv and path_stages.csv."""
    build = Path(build)
    if corner != CORNER:
        raise OlraError(f"the path is specified at {CORNER}, not {corner}")
    clear(build)
    v = variant(build)
    data = segment(build, cases)
    tree = segment_tree(data)
    length = float(data["length_um"])
    spice = simulate(build, v, build / "run" / "path", corner, cases)
    libraries = {f"olra_{v}": liberty_path(build, v), "kit": kit.kit_liberty(corner)}
    rows, stages = [], []
    for lib_name, model, calc in configurations(v):
        base = {"library": lib_name, "model": model, "calculator": calc}
        why = not_timed(model, length)
        if why:
            rows += [{**base, "edge": edge, "timed": "no", "judged": "no", "reason": why}
                     for edge in EDGES]
            continue
        spef_path = spef_file(build, model)
        if not spef_path.is_file():
            write_atomic(spef_path, spef_text(
                tree, model, f"{model} model of the path's four {LAYER} nets, each the "
                f"{length:g} um route's extraction: generated by olra path", length),
                f"path SPEF ({model})")
        name = f"path-{lib_name}-{model}-{calc}"
        sdf = build / "sdf" / f"{name}.sdf"
        timed = time_path(libraries[lib_name], build / "run" / f"{name}-spef",
                          spef_path=spef_path, sdf_out=sdf, calculator=calc)
        check_wire_c(timed["wire_c"], tree, f"{name} SPEF")
        back = time_path(libraries[lib_name], build / "run" / f"{name}-sdf", sdf_in=sdf,
                         calculator=calc)
        sdf_errors = check_sdf(timed["pins"], back["pins"], f"{name}: {sdf}")
        judged = "yes" if (lib_name, model, calc) == (f"olra_{v}", MODEL, CALCULATORS[0]) else "no"
        for row, sdf_error in zip(compare(timed["pins"], spice), sdf_errors):
            rows.append({**base, **row, "timed": "yes", "judged": judged,
                         "sdf_error_pct": sdf_error, "reason": ""})
        if judged == "yes":
            stages = stage_rows(timed["pins"], spice)
    columns = ["edge", "library", "model", "calculator", "timed", "judged", "receiver_edge",
               "sta_ps", "ngspice_ps", "error_pct", "sdf_error_pct", "reason"]
    rows = [{c: r.get(c, "") for c in columns} | {"corner": corner, "variant": v} for r in rows]
    report = build / "report"
    write_atomic(report / STAGE_REPORT, csv_text(stages, (
        f"The path pin by pin, input edge rise and fall: OpenSTA ({MODEL} SPEF, OLRA's {v} "
        f"Liberty, {CALCULATORS[0]}) against ngspice, arrivals from u0/A: generated by olra "
        f"path")), "stage report")
    return write_atomic(report / REPORT, csv_text(rows, (
        f"Buffered {LAYER} path, four {length:g} um nets, corner {corner}: OpenSTA against "
        f"ngspice ({v} cells, 100-segment nets), path delay from u0/A to u4/A; the judged rows "
        f"are signoff's path_met2: generated by olra path")), "path report")


def read_report(build: Path) -> list[dict]:
    return read_rows(Path(build) / "report" / REPORT, "olra path")


def figure(build: Path) -> float:
    """path_met2: the worst |error| over both edges of the judged rows."""
    rows = [r for r in read_report(build) if r.get("judged") == "yes"]
    path = Path(build) / "report" / REPORT
    errors = {}
    for r in rows:
        try:
            e = float(r["error_pct"])
        except (KeyError, TypeError, ValueError):
            raise OlraError(f"{path}: judged {r.get('edge')} row has no error") from None
        if not math.isfinite(e) or r["edge"] in errors:
            raise OlraError(f"{path}: judged {r['edge']} row is {r['error_pct']} or twice")
        errors[r["edge"]] = e
    missing = [e for e in EDGES if e not in errors]
    if missing:
        raise OlraError(f"{path}: no judged row of input {', '.join(missing)}")
    wanted = os.environ.get("SIGNOFF_CORNER")
    corners = {r.get("corner") for r in rows}
    if wanted is not None and corners != {wanted}:
        raise OlraError(f"SIGNOFF_CORNER is {wanted}; the path ran at {sorted(corners)}")
    return max(abs(e) for e in errors.values())
