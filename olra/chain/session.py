"""Intrinsic delay and drive distance: the chain testbench (architecture section 4.7).

One ngspice session a (cell, corner, variant), in pipe mode (olra.spice.Session), on the deck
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
stage is slower at its own L_s, gives L_s. Where the cell has more chains than its slowest pin's, the lengths run in a
second session on a deck of those chains alone (the run folder's lengths/), whose first point,
with no wire, must give the first deck's delays within SESSION_TOL. The result is
build/chain/<variant>/<corner>/<cell>.json.
"""
from __future__ import annotations

import hashlib
import json
import math
import resource
import time
from contextlib import ExitStack
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from ..core import kit
from ..cells import tables
from ..core.errors import OlraError
from ..cells.extract import netlist_path
from ..core.files import write_atomic
from ..wires.layers import read_layers
from ..core.measure import C_SELF, R_EST, T_DELAY, ArcPoint, Thresholds
from ..core.spice import Session, fill, spice_number
from ..cells import functions
from ..core import liberty_header

SEGMENTS = 100
NO_WIRE_R = 1e-3          # ohm a segment with no wire: 0.1 ohm in all
INPUT_SLEW_NS = 0.05      # table slew of the ramp into the first cell (the path's, section 4.8)
BRACKET = 4.0             # the bisection starts on [L_rc / BRACKET, BRACKET x L_rc]
REL_TOL = 0.005           # stop when the bracket is within 0.5 % of L
MAX_ITERATIONS = 30       # midpoints, a count
MAX_DOUBLINGS = 12        # bracketing steps of L_x, L_s and L_slew from their closed forms
# The ratio delay(L) / 2 delay(L / 2) of two transients carries about 3e-4 of step noise: it fell
# by that much between neighbouring midpoints on weak drivers and long low-r wires, where it is
# nearly flat (inv_1 rc met5 fall, nand3_2 rc met2; runs LX-3 and REL-7). The L_s search takes
# three times that as its resolution.
SPLIT_RESOLUTION = 1e-3
SETTLED = 0.002           # share of vdd: the next cell's input at its rail at each window's end
# Each window is WINDOW_DELAYS weak-guess delays of the chain (measure.R_EST, C_SELF), at most
# 1 / STEPS_PER_DELAY of one a step: 4 and 100 where the characterisation takes 10 and 200. The
# guess is two to three times the measured delay, and the settling check above holds every point
# to its window. In run CHAIN-1 of reports/summary.md, buf_8 (rc) with no wire and with 2000 um
# of met2 moved by at most 0.15 % on t_int and 0.04 % on t_w from 400 steps a delay to 100, and
# took 2.3 s a point against 4.5 s at 200; its 10 mm met5 point gave the same delays to 0.002 ps
# at 4 and 10 delays a window.
WINDOW_DELAYS = 4
STEPS_PER_DELAY = 100
SETTLE_TAUS = math.log(1 / SETTLED)
# The middle cell's input links: cell 1's output through rl_, the ramp source through rr_.
LINK_ON = 1e-3            # ohm
LINK_OFF = 1e9            # ohm
RAMP_SLEW_TOL = 0.01      # the ramp point's measured slew against the chain's, a share
SESSION_TOL = 0.005       # the lengths' deck against the first at no wire, a share
SECONDS_TO_LOAD = 120
SECONDS_A_POINT = 300
EDGES = ("rise", "fall")
# a peer's input slew of 0 (the Resizer's fresh session) runs as a ramp of this table slew
LEAST_SLEW_S = 1e-12


def result_path(build: Path, variant: str, corner: str, cell: str) -> Path:
    return Path(build) / "chain" / variant / corner / f"{kit.full_name(cell)}.json"


def sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# ---------------------------------------------------------------- bisection


@dataclass(frozen=True)
class Search:
    root: float                               # the bracket's midpoint at the stop
    lo: float
    hi: float
    iterations: int                           # midpoints run
    evaluations: tuple[tuple[float, float], ...]   # (x, f(x)) in the order run


@dataclass(frozen=True)
class Quantity:
    """How a searched figure and its target are named and printed."""
    name: str
    target: str
    scale: float = 1e12
    unit: str = "ps"

    def show(self, value: float) -> str:
        return f"{value * self.scale:.4f}{' ' + self.unit if self.unit else ''}"


T_W = Quantity("t_w", "t_int")
CROSSING = Quantity("t_w / gate delay", "1", 1.0, "")
SPLIT = Quantity("delay(L) / 2 delay(L/2)", "1", 1.0, "")
FAR_SLEW = Quantity("far-end transition", "default_max_transition")


def check_rising(points, label: str, what: Quantity = T_W, resolution: float = 0.0) -> None:
    """f rises with x over every evaluation, or falls by no more than the figure's resolution;
    otherwise an error naming the lengths."""
    ordered = sorted(points)
    for (x1, y1), (x2, y2) in zip(ordered, ordered[1:]):
        if x1 == x2:
            raise OlraError(f"{label}: two evaluations at {x1:.6g} um")
        if not (y2 > y1 if resolution == 0 else y2 >= y1 - resolution):
            raise OlraError(f"{label}: {what.name} does not rise with L: {what.show(y1)} at "
                            f"{x1:.6g} um, {what.show(y2)} at {x2:.6g} um")


def bisect(f: Callable[[float], float], lo: float, hi: float, target: float, label: str,
           rel_tol: float = REL_TOL, max_iterations: int = MAX_ITERATIONS,
           what: Quantity = T_W, resolution: float = 0.0) -> Search:
    """x where f(x) = target, for f rising on [lo, hi] (given in either order). Stops when
    hi - lo <= rel_tol x (lo + hi) / 2, or at a midpoint whose f lies within the figure's
    resolution of the target, since past that the simulation cannot place the root; more than
    max_iterations midpoints, no bracket, or f not rising over the evaluations fails."""
    for name, value in (("lo", lo), ("hi", hi), ("target", target)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise OlraError(f"{label}: bisection {name} is {value!r}")
    lo, hi = sorted((float(lo), float(hi)))
    if lo == hi:
        raise OlraError(f"{label}: an empty bracket at {lo:.6g} um")
    evaluations: list[tuple[float, float]] = []

    def run(x: float) -> float:
        y = f(x)
        if not (isinstance(y, float) and math.isfinite(y)):
            raise OlraError(f"{label}: {what.name} at {x:.6g} um is {y!r}")
        evaluations.append((x, y))
        check_rising(evaluations, label, what, resolution)
        return y

    y_lo, y_hi = run(lo), run(hi)
    if not y_lo < target < y_hi:
        raise OlraError(f"{label}: no bracket: {what.name} is {what.show(y_lo)} at {lo:.6g} um "
                        f"and {what.show(y_hi)} at {hi:.6g} um, {what.target} "
                        f"{what.show(target)}")
    iterations = 0
    while hi - lo > rel_tol * (lo + hi) / 2:
        if iterations == max_iterations:
            raise OlraError(f"{label}: no stop within {max_iterations} iterations: bracket "
                            f"{lo:.6g} to {hi:.6g} um")
        mid = (lo + hi) / 2
        iterations += 1
        y = run(mid)
        if resolution and abs(y - target) <= resolution:
            return Search(mid, lo, hi, iterations, tuple(evaluations))
        if y < target:
            lo = mid
        else:
            hi = mid
    return Search((lo + hi) / 2, lo, hi, iterations, tuple(evaluations))


def search(f: Callable[[float], float], start: float, target: float, label: str,
           what: Quantity, max_steps: int = MAX_DOUBLINGS, resolution: float = 0.0) -> Search:
    """x where f(x) = target, for f rising: from `start`, double (or halve) x until f crosses
    the target, at most max_steps times, then bisect that last step as bisect does. Each x
    runs once; f must rise over every evaluation, the bracketing ones included."""
    if not (isinstance(start, (int, float)) and math.isfinite(start) and start > 0):
        raise OlraError(f"{label}: search start is {start!r}")
    seen: dict[float, float] = {}

    def once(x: float) -> float:
        if x not in seen:
            y = f(x)
            if not (isinstance(y, float) and math.isfinite(y)):
                raise OlraError(f"{label}: {what.name} at {x:.6g} um is {y!r}")
            seen[x] = y
            check_rising(list(seen.items()), label, what, resolution)
        return seen[x]

    x = float(start)
    if once(x) == target:
        return Search(x, x, x, 0, tuple(seen.items()))
    step = 2.0 if once(x) < target else 0.5
    for _ in range(max_steps):
        nxt = x * step
        if once(nxt) == target:
            return Search(nxt, nxt, nxt, 0, tuple(seen.items()))
        if (once(nxt) < target) != (step > 1):
            lo, hi = sorted((x, nxt))
            found = bisect(once, lo, hi, target, label, what=what, resolution=resolution)
            return Search(found.root, found.lo, found.hi, found.iterations,
                          tuple(seen.items()))
        x = nxt
    raise OlraError(f"{label}: no bracket within {max_steps} "
                    f"{'doublings' if step > 1 else 'halvings'} of {start:.6g} um: "
                    f"{what.name} {what.show(seen[x])} at {x:.6g} um, {what.target} "
                    f"{what.show(target)}")


def split_even(stage_delay: Callable[[float], float], start: float, label: str,
               max_steps: int = MAX_DOUBLINGS, resolution: float = SPLIT_RESOLUTION) -> Search:
    """L_s, where one stage of L is as slow as two of L / 2: delay(L) = 2 delay(L / 2). Each
    length's stage delay runs once, so a doubling step reuses its half."""
    memo: dict[float, float] = {}

    def delay(x: float) -> float:
        if x not in memo:
            memo[x] = stage_delay(x)
            if not (math.isfinite(memo[x]) and memo[x] > 0):
                raise OlraError(f"{label}: stage delay at {x:.6g} um is {memo[x]!r}")
        return memo[x]

    return search(lambda x: delay(x) / (2 * delay(x / 2)), start, 1.0, label, SPLIT, max_steps,
                  resolution)


def slower(delays: dict[str, float]) -> str:
    """The worse edge: the one whose stage is slower at its own L_s, as the Resizer takes the
    larger edge's delay; a tie keeps rise."""
    return EDGES[tables.slowest([(delays[e],) for e in EDGES])]


def l_x_start(t_int_s: float, r_drive_ohm: float, r_ohm_per_um: float,
              c_ff_per_um: float) -> float:
    """Where the wire's Elmore delay r c L^2 / 2 meets the gate's t_int + ln 2 R c L, in um."""
    rc = r_ohm_per_um * c_ff_per_um * 1e-15
    gate = math.log(2) * r_drive_ohm * c_ff_per_um * 1e-15
    return (gate + math.sqrt(gate ** 2 + 2 * rc * t_int_s)) / rc


def l_slew_start(limit_s: float, r_drive_ohm: float, r_ohm_per_um: float,
                 c_ff_per_um: float) -> float:
    """Where a single pole's 20 to 80 % time, ln 4 (R c L + r c L^2 / 2), reaches the limit."""
    c = c_ff_per_um * 1e-15
    a, b = 0.5 * r_ohm_per_um * c, r_drive_ohm * c
    return (-b + math.sqrt(b ** 2 + 4 * a * limit_s / math.log(4))) / (2 * a)


def far_transition(th: Thresholds, got: dict) -> float:
    """The far end's Liberty transition (measured over the derate) of the worse edge."""
    return max(th.table_slew(got[e]["far_slew_s"]) for e in EDGES)


def l_rc(t_int_s: float, r_ohm_per_um: float, c_ff_per_um: float) -> float:
    """Bosshart's rule as Matzke states it: L = sqrt(t_int / (r c)), in um."""
    for name, value in (("t_int", t_int_s), ("r", r_ohm_per_um), ("c", c_ff_per_um)):
        if not (math.isfinite(value) and value > 0):
            raise OlraError(f"L_rc: {name} is {value!r}")
    return math.sqrt(t_int_s / (r_ohm_per_um * c_ff_per_um * 1e-15))


# ---------------------------------------------------------------- the chains


@dataclass(frozen=True)
class Chain:
    pin: str
    side: dict          # the other inputs' levels
    sense: str          # of the pin in that side state
    state: int          # the side state's place among the pin's states
    states: int         # how many states the pin has

    @property
    def tag(self) -> str:
        """Node and parameter prefix: the pin, and the state where the pin has several."""
        return self.pin.lower() + (f"_{self.state}" if self.states > 1 else "")

    @property
    def when(self) -> str:
        return functions.when_of(self.side)


def chains(data: dict) -> list[Chain]:
    """One chain for each side state of each input pin of the cell's single output, in the
    cell's input order."""
    if len(data["outputs"]) != 1:
        raise OlraError(f"{data['cell']}: a chain cell has one output, not {data['outputs']}")
    out = []
    for pin in data["inputs"]:
        arcs = [a for a in data["arcs"] if a["pin"] == pin]
        if len(arcs) != 1:
            raise OlraError(f"{data['cell']}: {len(arcs)} arcs from {pin}, one expected")
        states = arcs[0]["states"]
        for k, state in enumerate(states):
            out.append(Chain(pin, dict(state["side"]), state["sense"], k, len(states)))
    return out


def chosen(pin: dict) -> dict[str, int]:
    """For each edge, the place of the pin's side state whose middle cell is slowest in the
    chain, as the Liberty takes the slowest state at each point; ties keep the first state."""
    return {edge: tables.slowest([(st[edge]["t_int_s"],) for st in pin["states"]])
            for edge in EDGES}


def pin_t_int(pin: dict) -> float:
    """Mean of the pin's rise and fall t_int, each from its edge's chosen state."""
    k = chosen(pin)
    return 0.5 * sum(pin["states"][k[e]][e]["t_int_s"] for e in EDGES)


def slowest_pin(pins: list[dict]) -> int:
    """The place of the pin whose mean t_int is greatest, the cell's t_int; ties keep the
    first pin."""
    return tables.slowest([(pin_t_int(p),) for p in pins])


def chain_lines(cell: str, output: str, ch: Chain) -> list[str]:
    t = ch.tag
    side = {p: ("vpwr" if v else "vgnd") for p, v in ch.side.items()}
    ins = [f"{t}_in", f"{t}_1", f"{t}_w{SEGMENTS}", f"{t}_4"]
    outs = [f"{t}_1c", f"{t}_2", f"{t}_4", f"{t}_5"]
    lines = [f"* pin {ch.pin}, side {ch.when or 'none'} ({ch.sense})",
             f"Vin_{t} {t}_in 0 PULSE(0 {{amp_{t}}} {{td}} {{ramp}} {{ramp}} {{win}} {{per}})",
             f"Rl_{t} {t}_1c {t}_1 {{rl_{t}}}",
             f"Vr_{t} {t}_r 0 PULSE({{rv1_{t}}} {{rv2_{t}}} {{td}} {{rtr_{t}}} {{rtf_{t}}} "
             f"{{win}} {{per}})",
             f"Rr_{t} {t}_r {t}_1 {{rr_{t}}}"]
    for k, (a, y) in enumerate(zip(ins, outs), 1):
        lines.append(kit.instance(f"X{k}_{t}", cell, {**side, ch.pin: a, output: y}))
    lines.append(f"Vsense_{t} {t}_2 {t}_w0 0")
    for k in range(1, SEGMENTS + 1):
        lines.append(f"Rw_{t}_{k} {t}_w{k - 1} {t}_w{k} {{rseg_{t}}}")
    for k in range(SEGMENTS + 1):
        share = "/2" if k in (0, SEGMENTS) else ""
        lines.append(f"Cw_{t}_{k} {t}_w{k} 0 {{cseg_{t}{share}}}")
    return lines


def deck(cell: str, corner: str, variant: str, netlist: Path, output: str,
         found: list[Chain]) -> str:
    c = kit.corner_of(corner)
    params = " ".join(f"amp_{ch.tag}=0 rseg_{ch.tag}={spice_number(NO_WIRE_R)} cseg_{ch.tag}=0 "
                      f"rl_{ch.tag}={spice_number(LINK_ON)} rr_{ch.tag}={spice_number(LINK_OFF)} "
                      f"rv1_{ch.tag}=0 rv2_{ch.tag}=0 rtr_{ch.tag}=1e-11 rtf_{ch.tag}=1e-11"
                      for ch in found)
    return fill("chain.sp", {
        "title": f"{kit.full_name(cell)}, corner {corner}, variant {variant}",
        "vdd": spice_number(c.vdd), "td": spice_number(T_DELAY),
        "chain_params": f".param {params}", "models": str(kit.models_lib()),
        "section": c.section, "netlist": str(Path(netlist).resolve()),
        "temp": spice_number(c.temp),
        "chains": "\n".join(line for ch in found for line in chain_lines(cell, output, ch))})


# ---------------------------------------------------------------- one point


def drive_resistance(data: dict) -> float:
    """The cell's weakest drive (ohm) from its own characterisation: the largest slope of delay
    over load, at the smallest input slew over the last load interval, of any arc, state and
    edge, over ln 2."""
    slopes = []
    for arc in data["arcs"]:
        loads = arc["index_2"]
        step = (loads[-1] - loads[-2]) * 1e-12
        for state in arc["points"]:
            near, far = state[0][-2], state[0][-1]
            slopes += [(far[m] - near[m]) / step for m in ("d1", "d2")]
    if not slopes or not all(math.isfinite(x) for x in slopes) or max(slopes) <= 0:
        raise OlraError(f"{data['cell']}: no drive resistance from its characterisation")
    return max(slopes) / math.log(2)


def timing(cell: str, sense: str, th: Thresholds, r_wire: float, c_wire: float,
           r_drive: float) -> ArcPoint:
    """Window and step from a weak guess of the chain's delay: three stages of R_EST / N
    driving C_SELF x N of its own and of the next cell, each with a first stage on positive
    sense, and the middle cell's wire (its C through R_EST / N, and the wire's own R over half
    its C and the next cell's input). With a wire, the window also holds SETTLE_TAUS Elmore
    delays to the next cell's input through the cell's own drive, r_drive, because x1 cells
    with a stack (mux2i_1, a22oi_1) drive more weakly than the guess, and on long wires they did
    not settle within 0.2 % of vdd in 4 weak-guess delays (run REL-4 of reports/summary.md)."""
    n = kit.drive_strength(cell)
    ramp = th.ramp(INPUT_SLEW_NS * 1e-9)
    stage = 0.6931 * (R_EST / n) * (2 * C_SELF * n)
    if sense == "positive_unate":
        stage += 0.6931 * R_EST * C_SELF
    wire = 0.6931 * (R_EST / n) * c_wire + r_wire * (0.5 * c_wire + C_SELF * n)
    expected = 0.5 * ramp + 3 * stage + wire
    win = WINDOW_DELAYS * expected
    if c_wire > 0:
        elmore = r_drive * (c_wire + C_SELF * n) + r_wire * (0.5 * c_wire + C_SELF * n)
        win = max(win, SETTLE_TAUS * elmore)
    tmax = expected / STEPS_PER_DELAY
    return ArcPoint(ramp, win, T_DELAY + 2 * (ramp + win) + 2 * tmax, tmax)


def stage_ramps(found: list[Chain], th: Thresholds, ramp_in: float,
                slews: tuple[float, float] | None) -> dict[str, tuple[float, float]]:
    """Each chain's ramp times (0 to 100 %), first and second edge, for input table slews
    (rise, fall); without them the table ramp on both. The first edge gives the middle cell's
    output rise, so it is the input's rise on positive sense and its fall on negative."""
    if slews is None:
        return {ch.tag: (ramp_in, ramp_in) for ch in found}
    rise, fall = (th.ramp(max(x, LEAST_SLEW_S)) for x in slews)
    return {ch.tag: (rise, fall) if ch.sense == "positive_unate" else (fall, rise)
            for ch in found}


def meas_lines(ch: Chain, vdd: float, th: Thresholds, t: ArcPoint,
               ramps: tuple[float, float] | None = None) -> tuple[list[str], list[str]]:
    """The middle cell's delays, input slews and driven charge, and the wire's delay and far-end
    slew, for the middle cell's output rise and fall. Its output rises on the ramp's first edge
    whatever the sense (two stages before it), so its input edge is that of the first cell's
    output: the same as the ramp's on positive sense, the other on negative. `ramps` are the
    0 to 100 % times of the first and second edge where they are not t.ramp (the ramp point)."""
    v = lambda share: spice_number(share * vdd)
    tg = ch.tag
    first, second = ramps or (t.ramp, t.ramp)
    ends = (T_DELAY + first + t.win, T_DELAY + first + t.win + second + t.win)
    starts = (T_DELAY, ends[0])
    lines, names = [], []
    for k, out_edge in enumerate(EDGES):
        in_edge = out_edge if ch.sense == "positive_unate" else EDGES[1 - k]
        IN, OUT = in_edge.upper(), out_edge.upper()
        vin = th.input_rise if in_edge == "rise" else th.input_fall
        vout = th.output_rise if out_edge == "rise" else th.output_fall
        far = th.input_rise if out_edge == "rise" else th.input_fall

        def slew(node: str, edge: str) -> str:
            low, high = ((th.slew_lower_rise, th.slew_upper_rise) if edge == "rise"
                         else (th.slew_upper_fall, th.slew_lower_fall))
            e = edge.upper()
            return f"TRIG v({node}) VAL={v(low)} {e}=1 TARG v({node}) VAL={v(high)} {e}=1"

        e = out_edge[0]
        lines += [
            f"meas tran d{e}_{tg} TRIG v({tg}_1) VAL={v(vin)} {IN}=1 "
            f"TARG v({tg}_2) VAL={v(vout)} {OUT}=1",
            f"meas tran s{e}_{tg} {slew(f'{tg}_1', in_edge)}",
            f"meas tran q{e}_{tg} INTEG i(vsense_{tg}) FROM={spice_number(starts[k])} "
            f"TO={spice_number(ends[k])}",
            f"meas tran w{e}_{tg} TRIG v({tg}_2) VAL={v(vout)} {OUT}=1 "
            f"TARG v({tg}_w{SEGMENTS}) VAL={v(far)} {OUT}=1",
            f"meas tran f{e}_{tg} {slew(f'{tg}_w{SEGMENTS}', out_edge)}",
            f"meas tran v{e}_{tg} FIND v({tg}_w{SEGMENTS}) AT={spice_number(ends[k])}",
        ]
        names += [f"{m}{e}_{tg}" for m in "dsqwfv"]
    return lines, names


def read_point(ch: Chain, values: dict, vdd: float, th: Thresholds, label: str) -> dict:
    """One chain's figures at one point, by the middle cell's output edge; fails on a next-cell
    input off its rail at a window's end, or on a delay, slew or charge that is no number."""
    out = {}
    for edge, rail in (("rise", vdd), ("fall", 0.0)):
        e = edge[0]
        got = {m: values[f"{m}{e}_{ch.tag}"] for m in "dsqwfv"}
        if not all(math.isfinite(x) for x in got.values()):
            raise OlraError(f"{label} pin {ch.pin} {edge}: a figure is not a number: {got}")
        if abs(got["v"] - rail) > SETTLED * vdd:
            raise OlraError(f"{label} pin {ch.pin} {edge}: the next cell's input is at "
                            f"{got['v']:.4g} V, not within {SETTLED * 100:.1f} % of "
                            f"{rail:.3g} V at its window's end")
        if not (got["d"] > 0 and got["s"] > 0):
            raise OlraError(f"{label} pin {ch.pin} {edge}: delay {got['d']} s, input slew "
                            f"{got['s']} s")
        out[edge] = {"delay_s": got["d"], "input_slew_s": got["s"],
                     "load_pf": abs(got["q"]) / vdd * 1e12, "wire_s": got["w"],
                     "far_slew_s": got["f"]}
    return out


# ---------------------------------------------------------------- one session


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


def run(cell: str, corner: str, variant: str, build: Path, run_dir: Path,
        layers: tuple[str, ...] = (), l_s_slews: tuple[tuple[float, float], ...] = ()) -> Path:
    """The chain session of one cell: t_int of every pin, then L_d, L_x, L_slew and L_s on each
    of `layers`, and L_s again at each (rise, fall) input slew of `l_s_slews` (s, table slews of
    the middle cell's input edges)."""
    build = Path(build)
    out_path = result_path(build, variant, corner, cell)
    out_path.unlink(missing_ok=True)
    c = kit.corner_of(corner)
    label = f"chain {kit.short_name(cell)} {variant} {corner}"
    layer_fit = {}
    if layers:
        have = fits(build)
        for layer in layers:
            kit.check_layer(layer)
            if layer not in have:
                raise OlraError(f"{label}: no layer fit for {layer} in build/report/layers.csv "
                                f"(run olra layers)")
            layer_fit[layer] = have[layer]
    char = tables.load_char(variant, corner, cell, build)
    char_file = tables.characterise.result_path(build, variant, corner, cell)
    th = Thresholds.from_header(liberty_header.read_kit_header(kit.kit_liberty(corner)))
    netlist = netlist_path(cell, variant, build)
    found = chains(char)
    r_drive = drive_resistance(char)
    output = char["outputs"][0]
    text = deck(cell, corner, variant, netlist, output, found)

    cpu0, wall0 = _child_cpu(), time.monotonic()
    transients = 0
    with ExitStack() as stack:
        live = {"session": stack.enter_context(Session(text, Path(run_dir), label,
                                                       SECONDS_TO_LOAD)),
                "chains": found}

        def point(active: list[Chain], r_seg: float, c_seg: float,
                  ramps: dict[str, tuple[float, float]] | None = None) -> dict[str, dict]:
            """One transient with the active chains switching, each with the wire given; with
            `ramps` (tag: 0 to 100 % times of the first and second edge), each active middle
            cell driven by its ramp source in place of cell 1. The figures of each active chain
            by tag and edge."""
            nonlocal transients
            sense = "positive_unate" if any(ch.sense == "positive_unate" for ch in active) \
                else "negative_unate"
            t = timing(cell, sense, th, r_seg * SEGMENTS, c_seg * SEGMENTS, r_drive)
            if ramps:
                longest = max(max(r) for r in ramps.values())
                t = ArcPoint(longest, t.win, T_DELAY + 2 * (longest + t.win) + 2 * t.tmax,
                             t.tmax)
            alters = {"ramp": t.ramp, "win": t.win}
            lines, names = [], []
            for ch in live["chains"]:
                on = ch in active
                tg = ch.tag
                ramped = bool(ramps) and on
                alters[f"amp_{tg}"] = c.vdd if on and not ramps else 0.0
                alters[f"rseg_{tg}"] = r_seg if on else NO_WIRE_R
                alters[f"cseg_{tg}"] = c_seg if on else 0.0
                alters[f"rl_{tg}"] = LINK_OFF if ramped else LINK_ON
                alters[f"rr_{tg}"] = LINK_ON if ramped else LINK_OFF
                # the first edge of the middle cell's input gives its output rise
                low, high = (0.0, c.vdd) if ch.sense == "positive_unate" else (c.vdd, 0.0)
                alters[f"rv1_{tg}"] = low if ramped else 0.0
                alters[f"rv2_{tg}"] = high if ramped else 0.0
                alters[f"rtr_{tg}"] = ramps[tg][0] if ramped else t.ramp
                alters[f"rtf_{tg}"] = ramps[tg][1] if ramped else t.ramp
                if on:
                    more = meas_lines(ch, c.vdd, th, t, ramps[tg] if ramped else None)
                    lines += more[0]
                    names += more[1]
            analysis = f"tran {spice_number(t.tmax)} {spice_number(t.tstop)} 0 " \
                       f"{spice_number(t.tmax)}"
            values = live["session"].point(alters, analysis, lines, names, SECONDS_A_POINT)
            transients += 1
            return {ch.tag: read_point(ch, values, c.vdd, th, label) for ch in active}

        # t_int: every side state of every pin in one transient
        first = point(found, NO_WIRE_R, 0.0)
        # t_ramp: each middle cell driven by a straight ramp of the slew it saw, by its edges
        span = th.slew_upper_rise - th.slew_lower_rise
        ramps = {ch.tag: tuple(first[ch.tag][e]["input_slew_s"] / span for e in EDGES)
                 for ch in found}
        ramped = point(found, NO_WIRE_R, 0.0, ramps)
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
        slow = slowest_pin(pins)
        t_int = pin_t_int(pins[slow])
        slow_pin = pins[slow]["pin"]
        mine = [ch for ch in found if ch.pin == slow_pin]
        edge_chain = {e: mine[k] for e, k in chosen(pins[slow]).items()}
        slow_chains = [edge_chain["rise"]]
        if edge_chain["fall"] is not edge_chain["rise"]:
            slow_chains.append(edge_chain["fall"])

        lengths_gap = 0.0
        if layer_fit and len(slow_chains) < len(found):
            # The lengths switch only the slowest pin's chains, so a deck of those alone runs
            # them: a22oi_1's twelve chains made every point of its bisection slow.
            live["session"].close()
            live["session"] = stack.enter_context(Session(
                deck(cell, corner, variant, netlist, output, slow_chains),
                Path(run_dir) / "lengths", f"{label} lengths", SECONDS_TO_LOAD))
            live["chains"] = slow_chains
            again = point(slow_chains, NO_WIRE_R, 0.0)
            for e, ch in edge_chain.items():
                gap = again[ch.tag][e]["delay_s"] / first[ch.tag][e]["delay_s"] - 1
                if abs(gap) > SESSION_TOL:
                    raise OlraError(f"{label}: the lengths' deck gives pin {slow_pin} {e} "
                                    f"{again[ch.tag][e]['delay_s'] * 1e12:.3f} ps with no wire, "
                                    f"the first deck {first[ch.tag][e]['delay_s'] * 1e12:.3f} "
                                    f"ps ({gap * 100:+.3f} %)")
                lengths_gap = max(lengths_gap, abs(gap))

        ramp_in = th.ramp(INPUT_SLEW_NS * 1e-9)
        slew_limit = liberty_header.corner_header(liberty_header.read_kit_header(kit.kit_liberty(corner)),
                                           c).default_max_transition * 1e-9
        drive = {}
        for layer, (r, cf) in layer_fit.items():
            where = f"{label} {layer}"
            records: dict[float, dict] = {}
            staged_records: dict[float, dict] = {}

            def wired(length: float) -> dict[str, dict]:
                """The slowest pin's figures by edge, each from its edge's chain; each length
                runs once."""
                if length not in records:
                    got = point(slow_chains, r * length / SEGMENTS,
                                cf * 1e-15 * length / SEGMENTS)
                    records[length] = {e: got[edge_chain[e].tag][e] for e in EDGES}
                return records[length]

            def staged(length: float, slews: tuple[float, float] | None = None
                       ) -> dict[str, dict]:
                """The same chains with their middle cell driven by the table's input ramp, or
                by ramps of the given input slews: one stage of the cell, its wire and a copy
                of itself."""
                key = (length, slews)
                if key not in staged_records:
                    got = point(slow_chains, r * length / SEGMENTS,
                                cf * 1e-15 * length / SEGMENTS,
                                stage_ramps(slow_chains, th, ramp_in, slews))
                    staged_records[key] = {e: got[edge_chain[e].tag][e] for e in EDGES}
                return staged_records[key]

            def mean(got: dict, key: str) -> float:
                return 0.5 * (got["rise"][key] + got["fall"][key])

            def stage_delay(edge: str, slews: tuple[float, float] | None = None
                            ) -> Callable[[float], float]:
                """Input 50 % to the copy's input 50 % on the middle cell's output edge."""
                return lambda length: (staged(length, slews)[edge]["delay_s"]
                                       + staged(length, slews)[edge]["wire_s"])

            # L_d: t_w = t_int
            closed = l_rc(t_int, r, cf)
            reach = bisect(lambda x: mean(wired(x), "wire_s"), closed / BRACKET,
                           closed * BRACKET, t_int, where)
            at = wired(reach.root)
            check_rising([(x, mean(wired(x), "wire_s")) for x in records], where)

            # L_x: t_w = the gate's own delay with that wire
            x_start = l_x_start(t_int, r_drive, r, cf)
            cross = search(lambda x: mean(wired(x), "wire_s") / mean(wired(x), "delay_s"),
                           x_start, 1.0, f"{where} L_x", CROSSING)
            at_x = wired(cross.root)

            # L_slew: the far end's transition at default_max_transition, the worse edge
            slew_start = l_slew_start(slew_limit, r_drive, r, cf)
            slew = search(lambda x: far_transition(th, wired(x)), slew_start, slew_limit,
                          f"{where} L_slew", FAR_SLEW)
            at_slew = wired(slew.root)

            # L_s: one stage of L as slow as two of L / 2, from the table's input ramp, each
            # edge on its own; the worse edge is the one whose stage is slower there. A ratio of
            # the two edges' larger delays is not monotonic where the larger edge changes
            # between L / 2 and L (nand3_2 rc met2 near 3.1 mm, run REL-7).
            splits = {e: split_even(stage_delay(e), 2 * closed, f"{where} L_s {e}")
                      for e in EDGES}
            edge = slower({e: stage_delay(e)(splits[e].root) for e in EDGES})
            split = splits[edge]
            at_s, at_half = staged(split.root), staged(split.root / 2)

            # L_s at a peer's input slews, each search from the table ramp's L_s
            at_slews = []
            for slews in l_s_slews:
                found_at = {e: split_even(stage_delay(e, slews), split.root,
                                          f"{where} L_s {e} at {slews[0] * 1e12:.4g} and "
                                          f"{slews[1] * 1e12:.4g} ps") for e in EDGES}
                worse = slower({e: stage_delay(e, slews)(found_at[e].root) for e in EDGES})
                at_slews.append({"rise_slew_s": slews[0], "fall_slew_s": slews[1],
                                 "l_s_um": found_at[worse].root, "l_s_edge": worse,
                                 "l_s_by_edge_um": {e: found_at[e].root for e in EDGES},
                                 "l_s_bracket_um": [found_at[worse].lo, found_at[worse].hi]})

            drive[layer] = {
                "r_ohm_per_um": r, "c_ff_per_um": cf, "l_rc_um": closed,
                "bracket_um": [closed / BRACKET, closed * BRACKET],
                "iterations": reach.iterations, "l_d_um": reach.root,
                "final_bracket_um": [reach.lo, reach.hi], "at_l_d": _flat(at),
                "evaluations": [{"length_um": x, "t_w_s": y, **_flat(records[x])}
                                for x, y in reach.evaluations],
                "l_x_start_um": x_start, "l_x_um": cross.root,
                "l_x_iterations": cross.iterations, "at_l_x": _flat(at_x),
                "l_slew_start_um": slew_start, "l_slew_um": slew.root,
                "slew_limit_s": slew_limit, "l_slew_iterations": slew.iterations,
                "at_l_slew": _flat(at_slew),
                "l_s_start_um": 2 * closed, "l_s_um": split.root, "l_s_edge": edge,
                "l_s_by_edge_um": {e: splits[e].root for e in EDGES},
                "l_s_input_slew_s": INPUT_SLEW_NS * 1e-9, "l_s_iterations": split.iterations,
                "l_s_bracket_um": [split.lo, split.hi],
                "at_l_s": _flat(at_s), "at_half_l_s": _flat(at_half),
                "stage_delay_at_l_s_s": stage_delay(edge)(split.root),
                "stage_delay_at_half_l_s_s": stage_delay(edge)(split.root / 2),
                "l_s_at_slews": at_slews,
                "wired_points": len(records), "staged_points": len(staged_records)}
    cost = {"transients": transients, "cpu_s": round(_child_cpu() - cpu0, 2),
            "wall_s": round(time.monotonic() - wall0, 2)}
    record = {"cell": kit.full_name(cell), "variant": variant, "corner": corner,
              "vdd": c.vdd, "temp": c.temp, "section": c.section,
              "netlist": str(netlist), "netlist_sha256": sha256(netlist),
              "char_sha256": sha256(char_file), "thresholds": th.__dict__,
              "input_slew_ns": INPUT_SLEW_NS, "output": output, "pins": pins,
              "slowest_pin": slow_pin, "t_int_s": t_int, "layers": drive,
              "lengths_deck_gap": lengths_gap, "cost": cost}
    return write_atomic(out_path, json.dumps(record, indent=1) + "\n", f"{label} result")


def _flat(got: dict) -> dict:
    """A chain's figures at one point as flat keys (delay_rise_s, wire_fall_s, ...)."""
    return {_key(k, e): v for e in EDGES for k, v in got[e].items()}


def _key(name: str, edge: str) -> str:
    unit = "_s" if name.endswith("_s") else "_pf"
    return f"{name[:-len(unit)]}_{edge}{unit}"


def progress(path: Path) -> str:
    data = json.loads(Path(path).read_text())
    done = ", ".join(f"{layer} {d['l_d_um']:.0f} um in {d['iterations']}"
                     for layer, d in data["layers"].items())
    return (f"{kit.short_name(data['cell'])} {data['variant']} {data['corner']}, t_int "
            f"{data['t_int_s'] * 1e12:.2f} ps (pin {data['slowest_pin']})"
            + (f"; L_d {done}" if done else "")
            + f" ({data['cost']['transients']} transients)")


def load(build: Path, variant: str, corner: str, cell: str) -> dict:
    """A chain result; a missing or garbled file fails."""
    path = result_path(build, variant, corner, cell)
    try:
        data = json.loads(path.read_text())
    except OSError:
        raise OlraError(f"no chain result {path}: run olra intrinsic or olra drive") from None
    except ValueError as exc:
        raise OlraError(f"{path}: garbled ({exc})") from None
    keys = ("cell", "variant", "corner", "pins", "slowest_pin", "t_int_s", "layers",
            "netlist_sha256", "char_sha256", "thresholds", "vdd", "temp")
    missing = [k for k in keys if k not in data] if isinstance(data, dict) else list(keys)
    if missing:
        raise OlraError(f"{path}: garbled: no {', '.join(missing)}")
    if (data["cell"], data["variant"], data["corner"]) != (kit.full_name(cell), variant, corner):
        raise OlraError(f"{path}: holds {data['cell']} {data['variant']} {data['corner']}")
    try:
        for p in data["pins"]:
            if not (isinstance(p["states"], list) and p["states"]):
                raise ValueError(f"pin {p['pin']} has no side state")
            for k, st in enumerate(p["states"]):
                check_state(st, f"pin {p['pin']} state {k}")
        k = slowest_pin(data["pins"])
        slow, mean = data["pins"][k]["pin"], pin_t_int(data["pins"][k])
        if slow != data["slowest_pin"] or not math.isclose(mean, data["t_int_s"], rel_tol=1e-12):
            raise ValueError(f"slowest pin {data['slowest_pin']} at {data['t_int_s']} s, where "
                             f"its states give {slow} at {mean} s")
    except (KeyError, TypeError, ValueError) as exc:
        raise OlraError(f"{path}: garbled ({exc})") from None
    return data


STATE_FIGURES = ("t_int_s", "input_slew_s", "load_pf", "t_ramp_s", "ramp_slew_s", "ramp_load_pf")
SENSES = ("positive_unate", "negative_unate")


def check_state(st: dict, where: str) -> None:
    """One side state of a chain result: its when, side and sense, and each edge's figures, each
    a positive number; a state without t_ramp comes from before the ramp point."""
    if not (isinstance(st, dict) and isinstance(st.get("when"), str)
            and isinstance(st.get("side"), dict) and st.get("sense") in SENSES
            and all(v in (0, 1) for v in st["side"].values())):
        raise ValueError(f"{where}: no when, side and sense")
    if st["when"] != functions.when_of(st["side"]):
        raise ValueError(f"{where}: when {st['when']!r} is not its side {st['side']}")
    for e in EDGES:
        got = st.get(e)
        if not isinstance(got, dict):
            raise ValueError(f"{where}: no {e}")
        if "t_ramp_s" not in got:
            raise ValueError(f"{where} {e}: no t_ramp_s (a result from before the ramp "
                             f"point: run olra intrinsic)")
        for key in STATE_FIGURES:
            value = float(got[key])
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{where} {key} {e} is {value}")
