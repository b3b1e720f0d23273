"""SPICE netlists of cells: reading, writing, and the rc netlist's repairs (ideal supplies, C from the .ext)."""
from __future__ import annotations

import math
import re
from collections import defaultdict
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from ..core import kit
from ..core.errors import OlraError
from ..core.magic import quoted

_UNITS = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
_PIECE = re.compile(r"^(.+)\.([tn]\d+)$")


# ---------------------------------------------------------------- netlist

@dataclass
class Device:
    name: str
    nodes: list[str]
    model: str
    params: str


@dataclass
class Element:
    """A two-node element: R (value in ohm) or C (value in F)."""
    name: str
    a: str
    b: str
    value: float


@dataclass
class Netlist:
    """The summary OLRA's checks read: one .subckt, its ports, devices, R and C."""
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    resistors: list[Element] = field(default_factory=list)
    capacitors: list[Element] = field(default_factory=list)

    @property
    def nodes(self) -> set[str]:
        found = set(self.ports)
        for d in self.devices:
            found.update(d.nodes)
        for e in self.resistors + self.capacitors:
            found.update((e.a, e.b))
        return found

    def r_by_net(self) -> dict[str, float]:
        """Sum of R (ohm) per net; a resistor counts for the net of its first node."""
        total: dict[str, float] = defaultdict(float)
        for r in self.resistors:
            total[net_of(r.a)] += r.value
        return dict(total)

    def c_by_net(self) -> dict[str, float]:
        """Total C (F) seen by each net: ground and coupling, each C counted on both nets."""
        total: dict[str, float] = defaultdict(float)
        for c in self.capacitors:
            na, nb = net_of(c.a), net_of(c.b)
            total[na] += c.value
            if nb != na:
                total[nb] += c.value
        return dict(total)


def net_of(node: str) -> str:
    """'Y.t0' -> 'Y'; 'a_27_47.n1' -> 'a_27_47'; 'VGND' -> 'VGND'."""
    m = _PIECE.match(node)
    return m.group(1) if m else node


def spice_value(text: str) -> float:
    m = _VALUE.match(text)
    if not m:
        raise OlraError(f"not a SPICE value: '{text}'")
    return float(m.group(1)) * _UNITS.get((m.group(2) or "").lower(), 1.0)


def _logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()          # inline comments: "$ **FLOATING"
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_netlist(text: str, subckt: str | None = None, where: str = "netlist") -> Netlist:
    """The first .subckt (or the one named subckt) of a SPICE text."""
    net: Netlist | None = None
    done = False
    for line in _logical_lines(text):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if net is None:
            if key == ".subckt" and len(words) >= 2 and (subckt is None or words[1] == subckt):
                net = Netlist(words[1], [w for w in words[2:] if "=" not in w])
            continue
        if key == ".ends":
            done = True
            break
        if key.startswith("*"):
            continue
        if key[0] in "rc":
            if len(words) < 4:
                raise OlraError(f"{where}: short element line '{line}'")
            elem = Element(words[0], words[1], words[2], spice_value(words[3]))
            (net.resistors if key[0] == "r" else net.capacitors).append(elem)
        elif key[0] in "xmdq":
            first_param = next((i for i, w in enumerate(words) if "=" in w), len(words))
            if first_param < 3:
                raise OlraError(f"{where}: device line without nodes '{line}'")
            net.devices.append(Device(words[0], words[1:first_param - 1], words[first_param - 1],
                                      " ".join(words[first_param:])))
        elif key.startswith("."):
            raise OlraError(f"{where}: unexpected card inside .subckt: '{line}'")
        else:
            raise OlraError(f"{where}: unexpected line inside .subckt: '{line}'")
    if net is None:
        raise OlraError(f"{where}: no .subckt{' ' + subckt if subckt else ''}")
    if not done:
        raise OlraError(f"{where}: .subckt {net.name} has no .ends")
    return net


def read_netlist(path: Path | str, subckt: str | None = None) -> Netlist:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise OlraError(f"cannot read netlist {path}: {exc}") from None
    return parse_netlist(text, subckt, where=str(path))


def format_netlist(net: Netlist, header: list[str]) -> str:
    out = [f"* {h}" if h else "*" for h in header]
    out.append("")
    out.append(f".subckt {net.name} {' '.join(net.ports)}")
    for d in net.devices:
        out.append(" ".join([d.name, *d.nodes, d.model] + ([d.params] if d.params else [])))
    for r in net.resistors:
        out.append(f"{r.name} {r.a} {r.b} {r.value:.6g}")
    for c in net.capacitors:
        out.append(f"{c.name} {c.a} {c.b} {c.value * 1e15:.6g}f")
    out.append(".ends")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- post-processing

def canonical_capacitors(net: Netlist) -> Netlist:
    """C in a fixed order, each pair's nodes sorted, renamed C0..Cn. Magic writes the same C in
    another order from one run to the next; the netlist OLRA writes does not move with it."""
    caps = sorted((tuple(sorted((c.a, c.b))), c.value) for c in net.capacitors)
    return Netlist(net.name, net.ports, net.devices, net.resistors,
                   [Element(f"C{k}", a, b, value) for k, ((a, b), value) in enumerate(caps)])


def merge_supplies(net: Netlist, supplies=kit.SUPPLY_PINS) -> tuple[Netlist, int]:
    """Supply nets ideal: drop R between pieces of one supply net, rename pieces to the net.

    C keep their values on the merged node; a C whose two ends merge into one node goes.
    Returns the new netlist and the number of resistors removed.
    """
    def merged(node: str) -> str:
        base = net_of(node)
        return base if base in supplies else node

    resistors, removed = [], 0
    for r in net.resistors:
        a, b = merged(r.a), merged(r.b)
        if a == b and a in supplies:
            removed += 1
            continue
        resistors.append(Element(r.name, a, b, r.value))
    capacitors = [Element(c.name, merged(c.a), merged(c.b), c.value)
                  for c in net.capacitors if merged(c.a) != merged(c.b)]
    devices = [Device(d.name, [merged(n) for n in d.nodes], d.model, d.params) for d in net.devices]
    return Netlist(net.name, list(net.ports), devices, resistors, capacitors), removed


@dataclass
class ExtC:
    """C of one Magic run from its .ext (aF): ground C per net and coupling C per net pair."""
    substrate: str
    ground: dict[str, float]
    coupling: list[tuple[str, str, float]]


def read_ext_c(path: Path) -> ExtC:
    substrate, parts, coupling = None, defaultdict(list), []
    for line in path.read_text().splitlines():
        words = quoted(line.split())
        if not words:
            continue
        if words[0] == "substrate" and len(words) >= 2:
            substrate = words[1]
        elif words[0] == "node" and len(words) >= 4:
            parts[words[1]].append(float(words[3]))
        elif words[0] == "cap" and len(words) >= 4:
            coupling.append((words[1], words[2], float(words[3])))
        elif words[0] in ("equiv", "merge", "use", "killnode"):
            raise OlraError(f"{path}: '{words[0]}' lines are not handled by OLRA's C rebuild")
    if substrate is None:
        raise OlraError(f"{path}: no substrate line")
    # Sums exactly rounded (fsum): Magic lists the same lines in another order from run to run.
    return ExtC(substrate, {n: math.fsum(v) for n, v in parts.items()}, coupling)


def read_rnode_shares(path: Path) -> dict[str, float]:
    """rnode C (aF) per piece name of a .res.ext, summed over repeated names."""
    parts: dict[str, list[float]] = defaultdict(list)
    for line in path.read_text().splitlines():
        words = quoted(line.split())
        if len(words) >= 4 and words[0] == "rnode":
            parts[words[1]].append(float(words[3]))
    return {name: math.fsum(v) for name, v in parts.items()}


def rebuild_capacitance(net: Netlist, ext: ExtC, shares: dict[str, float], where: str) -> Netlist:
    """Replace Magic's C of an rc netlist by the .ext C, spread on the R pieces.

    Ground C of net N (to the substrate node): G_N * s_x / sum(s) on each piece x of N, with
    s_x the rnode C of x; if N has no rnode, or a share is negative or the sum is not
    positive, G_N goes on N's main node. Coupling C: between the two nets' main nodes.
    Main node of N: N itself when the netlist has it, else its piece of largest share.
    """
    nodes = net.nodes
    names = set(ext.ground) | {a for a, _, _ in ext.coupling} | {b for _, b, _ in ext.coupling}
    names.add(ext.substrate)

    def owner(piece: str) -> str:
        for cand in (piece, net_of(piece)):
            if cand in names:
                return cand
            if cand + "#" in names:
                return cand + "#"
        raise OlraError(f"{where}: rnode '{piece}' belongs to no net of the .ext")

    pieces: dict[str, dict[str, float]] = defaultdict(dict)
    for piece, s in shares.items():
        pieces[owner(piece)][piece] = s

    def main(n: str) -> str:
        if n in nodes or not pieces.get(n):
            return n
        return max(pieces[n].items(), key=lambda kv: (kv[1], kv[0]))[0]

    sub = main(ext.substrate)
    caps: list[Element] = []

    def add(a: str, b: str, af: float):
        if af != 0.0 and a != b:
            caps.append(Element(f"C{len(caps)}", a, b, af * 1e-18))

    for n, g in ext.ground.items():
        if n == ext.substrate:
            continue
        own = pieces.get(n, {})
        total = math.fsum(own.values())
        if own and total > 0 and min(own.values()) >= 0:
            for piece, s in own.items():
                add(piece, sub, g * s / total)
        else:
            add(main(n), sub, g)
    for a, b, af in ext.coupling:
        add(main(a), main(b), af)
    return Netlist(net.name, list(net.ports), list(net.devices), list(net.resistors), caps)


# ---------------------------------------------------------------- kit facts

def kit_device_count(cell: str) -> int:
    """Devices of the cell in the kit's plain netlist (2 for inv_1, 12 for nand3_2)."""
    return _kit_device_count(kit.full_name(cell), str(kit.cell_spice()))


@lru_cache(maxsize=None)
def _kit_device_count(name: str, spice_path: str) -> int:
    try:
        text = Path(spice_path).read_text()
    except OSError as exc:
        raise OlraError(f"cannot read {spice_path}: {exc}") from None
    return len(parse_netlist(text, name, spice_path).devices)
