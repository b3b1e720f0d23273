"""The buffered met2 path in ngspice: the extracted cells and 100-segment nets, both input edges in one
transient, every pin's arrival and slew."""
from __future__ import annotations

import math
from pathlib import Path

from .path_design import (EDGES, INPUT_SLEW, NETS, Pin, STAGES, check_input_slew, pins, segment,
                          segment_tree, wire_load)
from ..cells import liberty_model
from ..cells.extract import netlist_path
from ..core import kit
from ..core.corner import Corner
from ..core.errors import OlraError
from ..core.measure import C_SELF, R_EST, T_DELAY, Thresholds
from ..core.spice import fill, point_block, run_deck, spice_number
from ..wires import rctree, routes


# the receiver input must sit this close to its rail (share of vdd) at each window's end
SETTLED = 0.002
# each window is WINDOW_DELAYS guessed path delays long (the guess runs about 1.5 times the path,
# and every pin must settle); the maximum step is 1 / STEPS_PER_DELAY of the quickest stage's guess
WINDOW_DELAYS = 2
STEPS_PER_DELAY = 200
SECONDS_TO_LOAD = 120
SECONDS_TO_RUN = 1200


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


def _cell_lines(corner: Corner) -> list[str]:
    lines = []
    for stage in STAGES:
        pin, opin, _ = liberty_model.cell_pins(stage.cell, corner)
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


def simulate(build: Path, variant_name: str, run_dir: Path, corner: Corner,
             cases: Path = routes.CASES) -> dict:
    """The path in ngspice: per input edge, each pin's arrival (s, from u0/A at 50 %) and table
    slew (s)."""
    label = f"path {variant_name} {corner.name}"
    th = corner.thresholds
    if (th.input_rise, th.input_fall) != (th.output_rise, th.output_fall):
        raise OlraError(f"{label}: input and output delay thresholds differ; a path pin is both")
    data = segment(build, cases)
    tree = segment_tree(data)
    path_pins = pins(corner)
    ramp, win, tmax, tstop = timing(tree, th)
    segments = rctree.SEGMENTS
    includes = sorted({str(netlist_path(s.cell, variant_name, build).resolve())
                       for s in STAGES})
    meas = _meas(path_pins, corner.vdd, th, ramp, win)
    names = _names(path_pins)
    analysis = f"tran {spice_number(tmax)} {spice_number(tstop)} 0 {spice_number(tmax)}"
    deck = fill("path.sp", {
        "title": f"clkbuf_4, 3 x buf_8, inv_1 on four {data['route']} nets, corner {corner.name}, "
                 f"variant {variant_name}",
        "vdd": spice_number(corner.vdd), "ramp": spice_number(ramp), "td": spice_number(T_DELAY),
        "win": spice_number(win),
        "rseg": spice_number(float(data["r_ohm"]) / segments),
        "cseg": spice_number(float(data["c_ff"]) * 1e-15 / segments),
        "models": str(kit.models_lib()), "section": corner.section,
        "includes": "\n".join(f'.include "{p}"' for p in includes),
        "temp": spice_number(corner.temp), "cells": "\n".join(_cell_lines(corner)),
        "wires": "\n".join(line for net in NETS for line in _wire_lines(net)),
        "control": "\n".join(point_block(0, {}, analysis, meas, names))})
    values = run_deck(deck, run_dir, label, [names], SECONDS_TO_LOAD + SECONDS_TO_RUN)[0]
    return read_values(values, path_pins, corner.vdd, th, label)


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
