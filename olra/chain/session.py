"""Intrinsic delay and drive distance: the chain testbench (architecture section 4.7).

One ngspice session a (cell, corner, variant), in pipe mode (olra.core.spice.Session), on the deck
template decks/chain.sp: a chain of four identical cells for each side state of each input pin.
The first point runs every chain with no wire and gives, for each side state and edge, the 50 %
to 50 % delay of the middle cell with the input slew and the load (charge over swing) that it
saw. The second point cuts each middle cell's input from cell 1 and drives it by a straight ramp
of the 20 % to 80 % slew it saw, with cells 3 and 4 still attached: t_ramp, the delay that a
ramp-characterised table stands for at that point. For each pin and edge the side state whose
middle cell is slowest in the chain (`chosen`) gives t_int(cell, pin, edge), as the Liberty takes
the slowest state at each point; t_int(cell) is the mean of rise and fall of the slowest pin.

Then, on each layer asked for, only the slowest pin's chains run (one, or one an edge where its
rise and fall come from different states), with L of the layer's fitted r and c as 100 pi
sections between the middle cell's output and the next cell's input. t_w(L) is the 50 % delay
from the middle cell's output pin to the next cell's input pin, mean of rise and fall. L_d,
where t_w = t_int(cell), is found by bisection on [L_rc / 4, 4 L_rc], L_rc = sqrt(t_int / (r c)),
at most MAX_ITERATIONS midpoints, until the bracket is within REL_TOL of L; then one more point at
L_d gives the stage delay there. Every evaluation is kept, and t_w must rise with L over all of
them.

On the same chains three more lengths are searched, each bracketed by doubling or halving from a
closed form (at most MAX_DOUBLINGS steps) and then bisected as L_d: the crossover L_x, where t_w
equals the middle cell's own delay with that wire (mean of rise and fall); L_slew, where the far
end's transition of the worse edge reaches the Liberty's default_max_transition; and the
split-even L_s, where one stage of L is as slow as two of L / 2. For L_s the middle cell is
driven by the table's input ramp (INPUT_SLEW_NS) in place of cell 1, a stage runs from that ramp
to the next cell's input, each edge is searched on its own, and the worse edge, the one whose
stage is slower at its own L_s, gives L_s. Where the cell has more chains than its slowest
pin's, the lengths run in a second session on a deck of those chains alone (the run folder's
lengths/), whose first point, with no wire, must give the first deck's delays within
SESSION_TOL. The result is build/chain/<variant>/<corner>/<cell>.json.
"""
from __future__ import annotations

import json
import resource
import time
from contextlib import ExitStack
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .deck import (Chain, EDGES, INPUT_SLEW_NS, NO_WIRE_R, SEGMENTS, chains, deck, drive_resistance,
                   point_request, read_point, stage_ramps)
from .results import chosen, flat_figures, pin_t_int, result_path, sha256, slowest_pin
from .search import (BRACKET, CROSSING, FAR_SLEW, Search, bisect, check_rising, far_transition,
                     l_rc, l_slew_start, l_x_start, search, slower, split_even)
from ..cells import tables
from ..cells.extract import netlist_path
from ..core import kit, liberty_header
from ..core.corner import Corner
from ..core.errors import OlraError
from ..core.files import write_atomic
from ..core.measure import Thresholds
from ..core.spice import Session
from ..wires.layers import read_layers

RAMP_SLEW_TOL = 0.01      # the ramp point's measured slew against the chain's, a share
SESSION_TOL = 0.005       # the lengths' deck against the first at no wire, a share
SECONDS_TO_LOAD = 120
SECONDS_A_POINT = 300


@dataclass(frozen=True)
class Setup:
    """What a cell's session reads before it opens."""
    cell: str
    corner: Corner
    variant: str
    label: str
    layer_fit: dict[str, tuple[float, float]]       # ohm/um and fF/um by layer
    char_file: Path
    th: Thresholds
    netlist: Path
    found: list[Chain]
    r_drive: float
    output: str


@dataclass
class Bench:
    """The open ngspice session, the chains its deck holds, and the transients run so far
    over every session of the cell."""
    setup: Setup
    session: Session
    chains: list[Chain]
    transients: int = 0

    def point(self, active: list[Chain], r_seg: float, c_seg: float,
              ramps: dict[str, tuple[float, float]] | None = None) -> dict[str, dict]:
        """One transient with the active chains switching (deck.point_request); the figures of
        each active chain by tag and edge."""
        s = self.setup
        alters, analysis, lines, names = point_request(
            s.cell, s.corner.vdd, s.th, s.r_drive, self.chains, active, r_seg, c_seg, ramps)
        values = self.session.point(alters, analysis, lines, names, SECONDS_A_POINT)
        self.transients += 1
        return {ch.tag: read_point(ch, values, s.corner.vdd, s.th, s.label) for ch in active}


@dataclass(frozen=True)
class SlowPin:
    """The cell's slowest pin, its t_int, and the chain of each edge's chosen state."""
    pin: str
    t_int: float
    edge_chain: dict[str, Chain]
    chains: list[Chain]             # the edges' chains, each once


def _child_cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def fits(build: Path) -> dict[str, tuple[float, float]]:
    """The layer fit: ohm/um and fF/um of each layer (build/report/layers.csv)."""
    out = {}
    for row in read_layers(build):
        try:
            out[row["layer"]] = (float(row["r_fit_ohm_per_um"]), float(row["c_fit_ff_per_um"]))
        except (KeyError, TypeError, ValueError):
            raise OlraError(f"layer fit of {row.get('layer')}: no r and c") from None
    return out


def run(cell: str, corner: Corner, variant: str, build: Path, run_dir: Path,
        layers: tuple[str, ...] = (), l_s_slews: tuple[tuple[float, float], ...] = ()) -> Path:
    """The chain session of one cell: t_int of every pin, then L_d, L_x, L_slew and L_s on each
    of `layers`, and L_s again at each (rise, fall) input slew of `l_s_slews` (s, table slews of
    the middle cell's input edges)."""
    build, run_dir = Path(build), Path(run_dir)
    out_path = result_path(build, variant, corner.name, cell)
    out_path.unlink(missing_ok=True)
    setup = prepare(cell, corner, variant, build, layers)

    cpu0, wall0 = _child_cpu(), time.monotonic()
    with ExitStack() as stack:
        bench = Bench(setup, open_session(stack, setup, setup.found, run_dir, setup.label),
                      setup.found)
        pins, first = no_wire_points(bench)
        slow = slowest_chains(setup.found, pins)
        lengths_gap = 0.0
        if setup.layer_fit and len(slow.chains) < len(setup.found):
            lengths_gap = reopen_on_slowest(stack, bench, slow, first, run_dir / "lengths")
        drive = lengths(bench, slow, l_s_slews)
    cost = {"transients": bench.transients, "cpu_s": round(_child_cpu() - cpu0, 2),
            "wall_s": round(time.monotonic() - wall0, 2)}
    return write_result(setup, out_path, pins, slow, drive, lengths_gap, cost)


# ---------------------------------------------------------------- opening


def prepare(cell: str, corner: Corner, variant: str, build: Path, layers: tuple[str, ...]) -> Setup:
    """The layer fits asked for, and the cell's characterisation, thresholds, netlist, chains
    and drive resistance."""
    label = f"chain {kit.short_name(cell)} {variant} {corner.name}"
    layer_fit = {}
    if layers:
        have = fits(build)
        for layer in layers:
            kit.check_layer(layer)
            if layer not in have:
                raise OlraError(f"{label}: no layer fit for {layer} in build/report/layers.csv "
                                f"(run olra layers)")
            layer_fit[layer] = have[layer]
    char = tables.load_char(variant, corner.name, cell, build)
    return Setup(
        cell, corner, variant, label, layer_fit,
        char_file=tables.characterise.result_path(build, variant, corner.name, cell),
        th=corner.thresholds,
        netlist=netlist_path(cell, variant, build), found=chains(char),
        r_drive=drive_resistance(char), output=char["outputs"][0])


def open_session(stack: ExitStack, setup: Setup, found: list[Chain], run_dir: Path,
                 label: str) -> Session:
    """ngspice on a deck of the given chains, loaded, and closed when the stack unwinds."""
    text = deck(setup.cell, setup.corner, setup.variant, setup.netlist, setup.output, found)
    return stack.enter_context(Session(text, run_dir, label, SECONDS_TO_LOAD))


# ---------------------------------------------------------------- no wire


def no_wire_points(bench: Bench) -> tuple[list[dict], dict[str, dict]]:
    """t_int and t_ramp of every side state of every pin: the pin records, and the first
    point's figures by tag and edge."""
    found, th = bench.setup.found, bench.setup.th

    # t_int: every side state of every pin in one transient
    first = bench.point(found, NO_WIRE_R, 0.0)

    # t_ramp: each middle cell driven by a straight ramp of the slew it saw, by its edges
    span = th.slew_upper_rise - th.slew_lower_rise
    ramps = {ch.tag: tuple(first[ch.tag][e]["input_slew_s"] / span for e in EDGES)
             for ch in found}
    ramped = bench.point(found, NO_WIRE_R, 0.0, ramps)
    return pin_records(found, first, ramped, bench.setup.label), first


def pin_records(found: list[Chain], first: dict[str, dict], ramped: dict[str, dict],
                label: str) -> list[dict]:
    """Each pin's side states with the chain's and the ramp's figures by edge; a ramp whose
    measured slew is off the chain's fails."""
    pins = []
    for pin in dict.fromkeys(ch.pin for ch in found):
        states = []
        for ch in (ch for ch in found if ch.pin == pin):
            record = {"when": ch.when, "side": ch.side, "sense": ch.sense}
            for e in EDGES:
                f, r = first[ch.tag][e], ramped[ch.tag][e]
                if abs(r["input_slew_s"] / f["input_slew_s"] - 1) > RAMP_SLEW_TOL:
                    raise OlraError(f"{label} pin {pin} {ch.when or 'no side'} {e}: the "
                                    f"ramp's slew is {r['input_slew_s']:.4g} s, the "
                                    f"chain's {f['input_slew_s']:.4g} s")
                record[e] = {"t_int_s": f["delay_s"], "input_slew_s": f["input_slew_s"],
                             "load_pf": f["load_pf"], "t_ramp_s": r["delay_s"],
                             "ramp_slew_s": r["input_slew_s"],
                             "ramp_load_pf": r["load_pf"]}
            states.append(record)
        pins.append({"pin": pin, "states": states})
    return pins


def slowest_chains(found: list[Chain], pins: list[dict]) -> SlowPin:
    """The slowest pin, its t_int, and its chains: one, or one an edge where its rise and fall
    come from different states."""
    slow = slowest_pin(pins)
    mine = [ch for ch in found if ch.pin == pins[slow]["pin"]]
    edge_chain = {e: mine[k] for e, k in chosen(pins[slow]).items()}
    slow_chains = [edge_chain["rise"]]
    if edge_chain["fall"] is not edge_chain["rise"]:
        slow_chains.append(edge_chain["fall"])
    return SlowPin(pins[slow]["pin"], pin_t_int(pins[slow]), edge_chain, slow_chains)


def reopen_on_slowest(stack: ExitStack, bench: Bench, slow: SlowPin, first: dict[str, dict],
                      run_dir: Path) -> float:
    """The bench moved to a deck of the slowest pin's chains alone; its no-wire point must give
    the first deck's delays within SESSION_TOL. The largest gap, a share."""
    # The lengths switch only the slowest pin's chains, so a deck of those alone runs
    # them: a22oi_1's twelve chains made every point of its bisection slow.
    label = bench.setup.label
    bench.session.close()
    bench.session = open_session(stack, bench.setup, slow.chains, run_dir, f"{label} lengths")
    bench.chains = slow.chains
    again = bench.point(slow.chains, NO_WIRE_R, 0.0)
    lengths_gap = 0.0
    for e, ch in slow.edge_chain.items():
        gap = again[ch.tag][e]["delay_s"] / first[ch.tag][e]["delay_s"] - 1
        if abs(gap) > SESSION_TOL:
            raise OlraError(f"{label}: the lengths' deck gives pin {slow.pin} {e} "
                            f"{again[ch.tag][e]['delay_s'] * 1e12:.3f} ps with no wire, "
                            f"the first deck {first[ch.tag][e]['delay_s'] * 1e12:.3f} "
                            f"ps ({gap * 100:+.3f} %)")
        lengths_gap = max(lengths_gap, abs(gap))
    return lengths_gap


# ---------------------------------------------------------------- lengths


@dataclass
class LayerPoints:
    """The slowest pin's points on one layer's wire, by edge, each from its edge's chain. Each
    length runs once, and each stage once a length and input slews."""
    bench: Bench
    slow: SlowPin
    r: float                        # ohm/um
    cf: float                       # fF/um
    ramp_in: float                  # the table's input ramp, 0 to 100 %
    records: dict[float, dict] = field(default_factory=dict)
    staged_records: dict[tuple, dict] = field(default_factory=dict)

    def wired(self, length: float) -> dict[str, dict]:
        if length not in self.records:
            got = self.bench.point(self.slow.chains, self.r * length / SEGMENTS,
                                   self.cf * 1e-15 * length / SEGMENTS)
            self.records[length] = {e: got[self.slow.edge_chain[e].tag][e] for e in EDGES}
        return self.records[length]

    def staged(self, length: float, slews: tuple[float, float] | None = None
               ) -> dict[str, dict]:
        """The same chains with their middle cell driven by the table's input ramp, or by ramps
        of the given input slews: one stage of the cell, its wire and a copy of itself."""
        key = (length, slews)
        if key not in self.staged_records:
            got = self.bench.point(self.slow.chains, self.r * length / SEGMENTS,
                                   self.cf * 1e-15 * length / SEGMENTS,
                                   stage_ramps(self.slow.chains, self.bench.setup.th,
                                               self.ramp_in, slews))
            self.staged_records[key] = {e: got[self.slow.edge_chain[e].tag][e] for e in EDGES}
        return self.staged_records[key]

    def stage_delay(self, edge: str, slews: tuple[float, float] | None = None
                    ) -> Callable[[float], float]:
        """Input 50 % to the copy's input 50 % on the middle cell's output edge."""
        return lambda length: (self.staged(length, slews)[edge]["delay_s"]
                               + self.staged(length, slews)[edge]["wire_s"])


def mean(got: dict, key: str) -> float:
    return 0.5 * (got["rise"][key] + got["fall"][key])


def lengths(bench: Bench, slow: SlowPin, l_s_slews: tuple[tuple[float, float], ...]
            ) -> dict[str, dict]:
    """Each layer's lengths of the slowest pin."""
    setup = bench.setup
    ramp_in = setup.th.ramp(INPUT_SLEW_NS * 1e-9)
    slew_limit = liberty_header.corner_header(setup.corner.header, setup.corner) \
        .default_max_transition * 1e-9
    return {layer: layer_lengths(LayerPoints(bench, slow, r, cf, ramp_in), layer, slew_limit,
                                 l_s_slews)
            for layer, (r, cf) in setup.layer_fit.items()}


def layer_lengths(points: LayerPoints, layer: str, slew_limit: float,
                  l_s_slews: tuple[tuple[float, float], ...]) -> dict:
    """L_d, L_x, L_slew and L_s on one layer, and L_s at each peer's input slews, with the
    points at each."""
    r, cf, t_int = points.r, points.cf, points.slow.t_int
    where = f"{points.bench.setup.label} {layer}"
    wired, staged, stage_delay = points.wired, points.staged, points.stage_delay

    # L_d: t_w = t_int
    closed = l_rc(t_int, r, cf)
    reach = bisect(lambda x: mean(wired(x), "wire_s"), closed / BRACKET,
                   closed * BRACKET, t_int, where)
    at = wired(reach.root)
    check_rising([(x, mean(wired(x), "wire_s")) for x in points.records], where)

    # L_x: t_w = the gate's own delay with that wire
    x_start = l_x_start(t_int, points.bench.setup.r_drive, r, cf)
    cross = search(lambda x: mean(wired(x), "wire_s") / mean(wired(x), "delay_s"),
                   x_start, 1.0, f"{where} L_x", CROSSING)
    at_x = wired(cross.root)

    # L_slew: the far end's transition at default_max_transition, the worse edge
    slew_start = l_slew_start(slew_limit, points.bench.setup.r_drive, r, cf)
    slew = search(lambda x: far_transition(points.bench.setup.th, wired(x)), slew_start,
                  slew_limit, f"{where} L_slew", FAR_SLEW)
    at_slew = wired(slew.root)

    # L_s: one stage of L as slow as two of L / 2, from the table's input ramp, each
    # edge on its own; the worse edge is the one whose stage is slower there. A ratio of
    # the two edges' larger delays is not monotonic where the larger edge changes
    # between L / 2 and L (nand3_2 rc met2 near 3.1 mm, run REL-7).
    edge, splits = split_lengths(points, 2 * closed, f"{where} L_s")
    split = splits[edge]
    at_s, at_half = staged(split.root), staged(split.root / 2)

    # L_s at a peer's input slews, each search from the table ramp's L_s
    at_slews = []
    for slews in l_s_slews:
        worse, found_at = split_lengths(points, split.root, f"{where} L_s", slews)
        at_slews.append({"rise_slew_s": slews[0], "fall_slew_s": slews[1],
                         "l_s_um": found_at[worse].root, "l_s_edge": worse,
                         "l_s_by_edge_um": {e: found_at[e].root for e in EDGES},
                         "l_s_bracket_um": [found_at[worse].lo, found_at[worse].hi]})

    return {
        "r_ohm_per_um": r, "c_ff_per_um": cf, "l_rc_um": closed,
        "bracket_um": [closed / BRACKET, closed * BRACKET],
        "iterations": reach.iterations, "l_d_um": reach.root,
        "final_bracket_um": [reach.lo, reach.hi], "at_l_d": flat_figures(at),
        "evaluations": [{"length_um": x, "t_w_s": y, **flat_figures(points.records[x])}
                        for x, y in reach.evaluations],
        "l_x_start_um": x_start, "l_x_um": cross.root,
        "l_x_iterations": cross.iterations, "at_l_x": flat_figures(at_x),
        "l_slew_start_um": slew_start, "l_slew_um": slew.root,
        "slew_limit_s": slew_limit, "l_slew_iterations": slew.iterations,
        "at_l_slew": flat_figures(at_slew),
        "l_s_start_um": 2 * closed, "l_s_um": split.root, "l_s_edge": edge,
        "l_s_by_edge_um": {e: splits[e].root for e in EDGES},
        "l_s_input_slew_s": INPUT_SLEW_NS * 1e-9, "l_s_iterations": split.iterations,
        "l_s_bracket_um": [split.lo, split.hi],
        "at_l_s": flat_figures(at_s), "at_half_l_s": flat_figures(at_half),
        "stage_delay_at_l_s_s": stage_delay(edge)(split.root),
        "stage_delay_at_half_l_s_s": stage_delay(edge)(split.root / 2),
        "l_s_at_slews": at_slews,
        "wired_points": len(points.records), "staged_points": len(points.staged_records)}


def split_lengths(points: LayerPoints, start: float, label: str,
                  slews: tuple[float, float] | None = None) -> tuple[str, dict[str, Search]]:
    """L_s of each edge from the table's input ramp, or from ramps of the given input slews,
    and the worse edge."""
    at = "" if slews is None else f" at {slews[0] * 1e12:.4g} and {slews[1] * 1e12:.4g} ps"
    splits = {e: split_even(points.stage_delay(e, slews), start, f"{label} {e}{at}")
              for e in EDGES}
    return slower({e: points.stage_delay(e, slews)(splits[e].root) for e in EDGES}), splits


# ---------------------------------------------------------------- result


def write_result(setup: Setup, out_path: Path, pins: list[dict], slow: SlowPin,
                 drive: dict[str, dict], lengths_gap: float, cost: dict) -> Path:
    c = setup.corner
    record = {"cell": kit.full_name(setup.cell), "variant": setup.variant,
              "corner": c.name, "vdd": c.vdd, "temp": c.temp, "section": c.section,
              "netlist": str(setup.netlist), "netlist_sha256": sha256(setup.netlist),
              "char_sha256": sha256(setup.char_file), "thresholds": setup.th.__dict__,
              "input_slew_ns": INPUT_SLEW_NS, "output": setup.output, "pins": pins,
              "slowest_pin": slow.pin, "t_int_s": slow.t_int, "layers": drive,
              "lengths_deck_gap": lengths_gap, "cost": cost}
    return write_atomic(out_path, json.dumps(record, indent=1) + "\n", f"{setup.label} result")
