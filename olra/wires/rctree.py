"""RC trees: path resistance, total capacitance, Elmore delay and driving-point admittance moments.

Values are SI (ohm, farad, second). A tree is rooted at its driver node; every other node hangs
on exactly one resistor towards the driver.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from ..core.errors import OlraError

SEGMENTS = 100


@dataclass
class RCTree:
    driver: str
    resistors: list[tuple[str, str, float]]
    caps: dict[str, float] = field(default_factory=dict)
    name: str = "tree"

    def __post_init__(self):
        self._build()

    def _build(self) -> None:
        where = f"RC tree {self.name}"
        if not self.resistors:
            raise OlraError(f"{where}: no resistor")
        links: dict[str, list[tuple[str, float, int]]] = {}
        for k, (a, b, r) in enumerate(self.resistors):
            if not (isinstance(r, (int, float)) and math.isfinite(r)) or r <= 0:
                raise OlraError(f"{where}: resistor {k} ({a}-{b}) is {r} ohm; every R must be "
                                f"positive")
            if a == b:
                raise OlraError(f"{where}: resistor {k} loops from {a} to itself")
            links.setdefault(a, []).append((b, r, k))
            links.setdefault(b, []).append((a, r, k))
        if self.driver not in links:
            raise OlraError(f"{where}: driver node {self.driver} has no resistor")
        for n, c in self.caps.items():
            if not (isinstance(c, (int, float)) and math.isfinite(c)) or c < 0:
                raise OlraError(f"{where}: node {n} has capacitance {c} F; C must be finite and "
                                f"not negative")
            if n not in links:
                raise OlraError(f"{where}: node {n} carries C but has no path to the driver")

        # breadth-first from the driver; a second way into a node is a cycle
        self.parent: dict[str, str | None] = {self.driver: None}
        self.parent_r: dict[str, float] = {self.driver: 0.0}
        self.order = [self.driver]
        used: set[int] = set()
        for node in self.order:
            for other, r, k in links[node]:
                if k in used:
                    continue
                used.add(k)
                if other in self.parent:
                    raise OlraError(f"{where}: resistor {k} ({node}-{other}) closes a cycle")
                self.parent[other] = node
                self.parent_r[other] = r
                self.order.append(other)
        lost = sorted(set(links) - set(self.parent))
        if lost:
            raise OlraError(f"{where}: nodes {', '.join(lost[:5])} have no path to the driver "
                            f"{self.driver}")

        self.r_to: dict[str, float] = {}
        for node in self.order:
            up = self.parent[node]
            self.r_to[node] = 0.0 if up is None else self.r_to[up] + self.parent_r[node]

    @property
    def nodes(self) -> list[str]:
        return list(self.order)

    def cap(self, node: str) -> float:
        return self.caps.get(node, 0.0)

    def _check(self, node: str) -> None:
        if node not in self.parent:
            raise OlraError(f"RC tree {self.name}: no node {node}")

    def path(self, load: str) -> list[str]:
        """Nodes from the driver to `load`, both included."""
        self._check(load)
        out = [load]
        while self.parent[out[-1]] is not None:
            out.append(self.parent[out[-1]])
        return out[::-1]

    def r_path(self, load: str) -> float:
        self._check(load)
        return self.r_to[load]

    def c_total(self) -> float:
        return math.fsum(self.caps.values())

    def shared(self, node: str, load: str) -> float:
        """R from the driver to where the paths to `node` and to `load` part."""
        on_path = set(self.path(load))
        self._check(node)
        while node not in on_path:
            node = self.parent[node]
        return self.r_to[node]

    def elmore(self, load: str) -> float:
        """T_D = sum over nodes k of R_shared(k, load) x C_k."""
        on_path = set(self.path(load))
        total = []
        for node, c in self.caps.items():
            n = node
            while n not in on_path:
                n = self.parent[n]
            total.append(self.r_to[n] * c)
        return math.fsum(total)

    def node_moments(self, count: int) -> list[dict[str, float]]:
        """Moments of every node voltage for a unit step at the driver: m[0] = 1, m[q] the
        coefficient of s^q (m[1] = -Elmore delay)."""
        if count < 1:
            raise OlraError("a moment count is at least 1")
        moments = [{n: 1.0 for n in self.order}]
        for _ in range(count - 1):
            previous = moments[-1]
            below = {n: self.cap(n) * previous[n] for n in self.order}
            for node in reversed(self.order[1:]):
                below[self.parent[node]] += below[node]
            current = {self.driver: 0.0}
            for node in self.order[1:]:
                current[node] = current[self.parent[node]] - self.parent_r[node] * below[node]
            moments.append(current)
        return moments

    def admittance_moments(self, count: int = 3) -> list[float]:
        """y1 .. y_count of the driving-point admittance Y(s) = y1 s + y2 s^2 + ..."""
        voltages = self.node_moments(count)
        return [math.fsum(self.cap(n) * v[n] for n in self.order) for v in voltages]

    def scaled(self, c_factor: float) -> "RCTree":
        return RCTree(self.driver, list(self.resistors),
                      {n: c * c_factor for n, c in self.caps.items()}, self.name)


def chain(resistances: list[float], capacitances: list[float], name: str = "chain") -> RCTree:
    """Nodes n0 (driver) .. nN; resistances[i] joins n_i and n_i+1; capacitances[i] sits on n_i."""
    if len(capacitances) != len(resistances) + 1:
        raise OlraError(f"RC chain {name}: {len(resistances)} resistors need "
                        f"{len(resistances) + 1} capacitances, not {len(capacitances)}")
    resistors = [(f"n{i}", f"n{i + 1}", r) for i, r in enumerate(resistances)]
    return RCTree("n0", resistors, {f"n{i}": c for i, c in enumerate(capacitances)}, name)


def chain_load(tree: RCTree) -> str:
    return f"n{len(tree.resistors)}"


def uniform(r_total: float, c_total: float, segments: int = SEGMENTS,
            name: str = "wire") -> RCTree:
    """A distributed wire as `segments` equal pi sections: C/segments on every inner node and
    half that on each end, so the Elmore delay is exactly R C / 2."""
    if segments < 1:
        raise OlraError(f"wire {name}: {segments} segments")
    if not (math.isfinite(r_total) and r_total > 0):
        raise OlraError(f"wire {name}: R is {r_total} ohm")
    if not (math.isfinite(c_total) and c_total >= 0):
        raise OlraError(f"wire {name}: C is {c_total} F")
    step = c_total / segments
    caps = [step / 2] + [step] * (segments - 1) + [step / 2]
    return chain([r_total / segments] * segments, caps, name)
