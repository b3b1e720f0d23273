"""Bisection and bracketing searches on a length, and the closed forms they start from."""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable

from .deck import EDGES
from ..cells import tables
from ..core.errors import OlraError
from ..core.measure import Thresholds

BRACKET = 4.0             # the bisection starts on [L_rc / BRACKET, BRACKET x L_rc]
REL_TOL = 0.005           # stop when the bracket is within 0.5 % of L
MAX_ITERATIONS = 30       # midpoints, a count
MAX_DOUBLINGS = 12        # bracketing steps of L_x, L_s and L_slew from their closed forms
# The ratio delay(L) / 2 delay(L / 2) of two transients carries about 3e-4 of step noise: it fell
# by that much between neighbouring midpoints on weak drivers and long low-r wires, where it is
# nearly flat (inv_1 rc met5 fall, nand3_2 rc met2; runs LX-3 and REL-7). The L_s search takes
# three times that as its resolution.
SPLIT_RESOLUTION = 1e-3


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
