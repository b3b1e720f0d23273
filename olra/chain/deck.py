"""The chain deck, the timing of each point and the measures of its middle cells."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from ..cells import functions
from ..core import kit
from ..core.corner import Corner
from ..core.errors import OlraError
from ..core.measure import ArcPoint, C_SELF, R_EST, T_DELAY, Thresholds
from ..core.spice import fill, spice_number

SEGMENTS = 100
NO_WIRE_R = 1e-3          # ohm a segment with no wire: 0.1 ohm in all
INPUT_SLEW_NS = 0.05      # table slew of the ramp into the first cell (the path's, section 4.8)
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
EDGES = ("rise", "fall")
# a peer's input slew of 0 (the Resizer's fresh session) runs as a ramp of this table slew
LEAST_SLEW_S = 1e-12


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


def deck(cell: str, corner: Corner, variant: str, netlist: Path, output: str,
         found: list[Chain]) -> str:
    params = " ".join(f"amp_{ch.tag}=0 rseg_{ch.tag}={spice_number(NO_WIRE_R)} cseg_{ch.tag}=0 "
                      f"rl_{ch.tag}={spice_number(LINK_ON)} rr_{ch.tag}={spice_number(LINK_OFF)} "
                      f"rv1_{ch.tag}=0 rv2_{ch.tag}=0 rtr_{ch.tag}=1e-11 rtf_{ch.tag}=1e-11"
                      for ch in found)
    return fill("chain.sp", {
        "title": f"{kit.full_name(cell)}, corner {corner.name}, variant {variant}",
        "vdd": spice_number(corner.vdd), "td": spice_number(T_DELAY),
        "chain_params": f".param {params}", "models": str(kit.models_lib()),
        "section": corner.section, "netlist": str(Path(netlist).resolve()),
        "temp": spice_number(corner.temp),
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



def point_request(cell: str, vdd: float, th: Thresholds, r_drive: float, in_deck: list[Chain],
                  active: list[Chain], r_seg: float, c_seg: float,
                  ramps: dict[str, tuple[float, float]] | None = None
                  ) -> tuple[dict[str, float], str, list[str], list[str]]:
    """The alters, analysis, measure lines and measure names of one transient with the active
    chains switching, each with the wire given, and the deck's other chains still; with `ramps`
    (tag: 0 to 100 % times of the first and second edge), each active middle cell driven by its
    ramp source in place of cell 1."""
    sense = "positive_unate" if any(ch.sense == "positive_unate" for ch in active) \
        else "negative_unate"
    t = timing(cell, sense, th, r_seg * SEGMENTS, c_seg * SEGMENTS, r_drive)
    if ramps:
        longest = max(max(r) for r in ramps.values())
        t = ArcPoint(longest, t.win, T_DELAY + 2 * (longest + t.win) + 2 * t.tmax, t.tmax)
    alters = {"ramp": t.ramp, "win": t.win}
    lines, names = [], []
    for ch in in_deck:
        on = ch in active
        tg = ch.tag
        ramped = bool(ramps) and on
        alters[f"amp_{tg}"] = vdd if on and not ramps else 0.0
        alters[f"rseg_{tg}"] = r_seg if on else NO_WIRE_R
        alters[f"cseg_{tg}"] = c_seg if on else 0.0
        alters[f"rl_{tg}"] = LINK_OFF if ramped else LINK_ON
        alters[f"rr_{tg}"] = LINK_ON if ramped else LINK_OFF
        # the first edge of the middle cell's input gives its output rise
        low, high = (0.0, vdd) if ch.sense == "positive_unate" else (vdd, 0.0)
        alters[f"rv1_{tg}"] = low if ramped else 0.0
        alters[f"rv2_{tg}"] = high if ramped else 0.0
        alters[f"rtr_{tg}"] = ramps[tg][0] if ramped else t.ramp
        alters[f"rtf_{tg}"] = ramps[tg][1] if ramped else t.ramp
        if on:
            more = meas_lines(ch, vdd, th, t, ramps[tg] if ramped else None)
            lines += more[0]
            names += more[1]
    analysis = f"tran {spice_number(t.tmax)} {spice_number(t.tstop)} 0 {spice_number(t.tmax)}"
    return alters, analysis, lines, names
