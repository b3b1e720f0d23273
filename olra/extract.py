"""Cell extraction: Magic reads a sky130_fd_sc_hd cell from the kit GDS and writes its netlist.

Variant rc gives the devices, R and C; variant c gives the devices and C only.
One Magic run per file, in its own run folder, with a time-out that fails.
The output is build/extract/<variant>/sky130_fd_sc_hd__<cell>.spice: one .subckt with the
kit's port order, a drop-in for the kit's plain netlist.

Post-processing of the rc netlist (section 4.2 of the architecture, plus one repair):
- Supply nets (VGND, VNB, VPB, VPWR) are ideal: the resistors between pieces of one supply
  net (VGND and VGND.t0) go, and the pieces merge into the port node.
- C is taken from the .ext of the same run, as in variant c. Magic 8.3.629 `extresist` adds
  every coupling C of a net to its ground C once more (rnode C in the .res.ext), keeps the
  coupling C of nets whose name survives, and drops the coupling C of nets it renames
  (killnode, a_27_47# -> a_27_47.t0). OLRA writes the .ext ground C of each net, spread
  over the net's pieces in the shares of the rnode C, and the .ext coupling C between the
  nets' main nodes. Per-net C totals of rc then equal those of the .ext.
  (Magic's code comment: "Coupling capacitors are added twice, moving the capacitance to the
  substrate"; the double count is magic issue #550, open, read in a stored copy.)
Magic's own netlist stays in the run folder, untouched.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import re
import shutil
import signal
import subprocess
from collections import defaultdict
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from . import kit, routes
from .errors import OlraError
from .files import write_atomic

VARIANTS = ("rc", "c")
# what a characterisation simulates: one of the extractions, or the kit's plain netlist
CHAR_VARIANTS = ("rc", "c", "plain")
SCRIPT = "cell.tcl"
MAGIC_DIR = Path(__file__).parent / "magic"
DONE_MARK = "OLRA extract done"
LOG_NAME = "magic.log"
SCRIPT_NAME = "extract.tcl"
LOAD_SCRIPT = "load.tcl"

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


def _quoted(words: list[str]) -> list[str]:
    return [w.strip('"') for w in words]


@dataclass
class ExtC:
    """C of one Magic run from its .ext (aF): ground C per net and coupling C per net pair."""
    substrate: str
    ground: dict[str, float]
    coupling: list[tuple[str, str, float]]


def read_ext_c(path: Path) -> ExtC:
    substrate, parts, coupling = None, defaultdict(list), []
    for line in path.read_text().splitlines():
        words = _quoted(line.split())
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
        words = _quoted(line.split())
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


# ---------------------------------------------------------------- the Magic run

def _tcl_word(text: str) -> str:
    if any(ch in text for ch in "{}\\\n"):
        raise OlraError(f"path not usable in a Tcl script: {text}")
    return "{" + text + "}"


def variant_script(variant: str) -> Path:
    if variant not in VARIANTS:
        raise OlraError(f"unknown extract variant '{variant}': OLRA knows {', '.join(VARIANTS)}")
    path = MAGIC_DIR / SCRIPT
    if not path.is_file():
        raise OlraError(f"missing Magic script {path}")
    return path


def run_folder(build: Path, variant: str, cell: str) -> Path:
    return Path(build) / "run" / f"extract-{variant}-{kit.short_name(cell)}"


def output_path(build: Path, variant: str, cell: str) -> Path:
    return Path(build) / "extract" / variant / f"{kit.full_name(cell)}.spice"


def netlist_path(cell: str, variant: str, build: Path) -> Path:
    """The netlist a variant simulates: Magic's extraction (rc, c) or the kit's plain one."""
    if variant == "plain":
        return kit.cell_spice()
    if variant not in CHAR_VARIANTS:
        raise OlraError(f"unknown variant '{variant}'; OLRA's variants are "
                        f"{', '.join(CHAR_VARIANTS)}")
    path = output_path(build, variant, cell)
    if not path.is_file():
        raise OlraError(f"no extracted netlist {path}: run `olra extract` first")
    return path


def _kill_group(proc: subprocess.Popen) -> None:
    """SIGKILL to Magic's own process group (started with start_new_session), then reap it."""
    try:
        os.killpg(proc.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    proc.wait()


RC_NAME = "magicrc"


def study_magicrc(tech: Path, fail) -> str:
    """The kit's magicrc text with its one `tech load` line pointing at another tech file."""
    text = kit.magicrc().read_text()
    found = [ln for ln in text.splitlines() if ln.strip().startswith("tech load ")]
    if len(found) != 1:
        fail(f"{kit.magicrc()} has {len(found)} 'tech load' lines, not one")
    return text.replace(found[0], f"tech load {_tcl_word(str(Path(tech).resolve()))}")


def _run_magic(magic: str, run: Path, timeout_s: float, fail) -> str:
    rcfile = (run / RC_NAME).resolve() if (run / RC_NAME).is_file() else kit.magicrc()
    cmd = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), SCRIPT_NAME]
    log_path = run / LOG_NAME
    with open(log_path, "wb") as log:
        try:
            proc = subprocess.Popen(cmd, cwd=run, stdin=subprocess.DEVNULL, stdout=log,
                                    stderr=subprocess.STDOUT, start_new_session=True)
        except OSError as exc:
            fail(f"cannot start Magic '{magic}': {exc}")
        try:
            rc = proc.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            _kill_group(proc)
            fail(f"Magic did not finish within the time-out of {timeout_s:g} s (killed)")
        except BaseException:
            _kill_group(proc)
            raise
    text = log_path.read_text(errors="replace")
    tail = " | ".join([ln.strip() for ln in text.splitlines() if ln.strip()][-3:])
    if rc < 0:
        try:
            sig = signal.Signals(-rc).name
        except ValueError:
            sig = f"signal {-rc}"
        fail(f"Magic crashed ({sig}); log {log_path}; last lines: {tail}")
    if rc != 0:
        fail(f"Magic exited with status {rc}; log {log_path}; last lines: {tail}")
    if re.search(r"Nets extracted:\s*0\b", text):
        fail(f"Magic printed 'Nets extracted: 0'; log {log_path}")
    if DONE_MARK not in text:
        fail(f"Magic stopped before the end of its script ('{DONE_MARK}' not printed); log {log_path}")
    return text


def magic_version(log_text: str) -> str:
    m = re.search(r"Magic (\d+\.\d+) revision (\d+)", log_text)
    return f"{m.group(1)}.{m.group(2)}" if m else "(version not printed)"


def _start_run(run: Path, out: Path, script: Path, comment: str, settings: dict) -> None:
    """A fresh run folder holding extract.tcl: the settings, load.tcl, then the script.
    No output or run folder of an earlier run is left to pass for this one's."""
    if out.exists():
        out.unlink()
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    lines = [f"# Written by olra extract: {comment}, script olra/magic/{script.name}"]
    lines += [f"set olra_{key} {value}" for key, value in settings.items()]
    text = "\n".join(lines) + "\n\n" + (MAGIC_DIR / LOAD_SCRIPT).read_text() + script.read_text()
    (run / SCRIPT_NAME).write_text(text)


def extract_cell(cell: str, variant: str, build: Path, magic: str = "magic",
                 timeout_s: float = 120, tech: Path | None = None, signal_r: bool = True) -> Path:
    """Extract one cell in one variant (rc or c); returns the netlist path. Fails with OlraError.

    tech replaces the kit's Magic tech file, for a study of the extraction (olra/rclass.py).
    signal_r False is for a tech copy whose every R is zero: then no R may be left on a signal
    net."""
    name = kit.full_name(cell)
    script = variant_script(variant)
    run = run_folder(build, variant, cell)
    out = output_path(build, variant, cell)

    def fail(what: str):
        raise OlraError(f"extract {variant} {name}: {what} (run folder {run})")

    raw_name = f"{name}.spice"
    _start_run(run, out, script, f"cell {name}, variant {variant}",
               {"gds": _tcl_word(str(kit.cell_gds())), "cell": kit.safe_token(name),
                "out": raw_name, "variant": variant})
    if tech is not None:
        if not Path(tech).is_file():
            fail(f"no Magic tech file {tech}")
        (run / RC_NAME).write_text(study_magicrc(tech, fail))

    log = _run_magic(magic, run, timeout_s, fail)

    raw = run / raw_name
    if not raw.is_file():
        fail(f"Magic wrote no netlist {raw_name}")
    res_ext = run / f"{name}.res.ext"
    if variant == "rc" and not res_ext.is_file():
        fail(f"Magic wrote no {res_ext.name} (extresist)")
    try:
        net = read_netlist(raw, name)
    except OlraError as exc:
        fail(str(exc))
    if not net.devices:
        fail(f"netlist {raw_name} has no device")
    if variant == "rc" and not net.resistors:
        fail(f"netlist {raw_name} has no R")
    if variant == "c" and net.resistors:
        fail(f"netlist {raw_name} has {len(net.resistors)} R; variant c has none")
    if not net.capacitors:
        fail(f"netlist {raw_name} has no C")

    kit_ports = kit.port_order(name)
    if sorted(net.ports) != sorted(kit_ports):
        fail(f"ports {' '.join(net.ports)} are not the kit's {' '.join(kit_ports)}")
    kit_devices = kit_device_count(name)
    if len(net.devices) != kit_devices:
        fail(f"{len(net.devices)} devices, the kit netlist has {kit_devices}")

    header = [
        f"{name}, variant {variant}: generated by olra extract; do not edit.",
        f"Magic {magic_version(log)}, script olra/magic/{script.name}, "
        f"layout $PDK_ROOT/sky130A/libs.ref/{kit.LIBRARY}/gds/{kit.LIBRARY}.gds.",
        f"Ports in the kit's order. Magic's own netlist: run folder extract-{variant}-{kit.short_name(name)}/{raw_name}.",
    ]
    if tech is not None:
        header.append(f"Magic tech file {Path(tech).resolve()} in place of the kit's (a study).")
    if variant == "rc":
        ext = run / f"{name}.ext"
        if not ext.is_file():
            fail(f"Magic wrote no {ext.name}")
        try:
            shares = read_rnode_shares(res_ext)
            net = rebuild_capacitance(net, read_ext_c(ext), shares, str(res_ext))
        except (OSError, ValueError) as exc:
            fail(f"cannot read {ext.name} or {res_ext.name}: {exc}")
        except OlraError as exc:
            fail(str(exc))
        if not net.capacitors:
            fail(f"no C in {ext.name}")
        net, removed = merge_supplies(net)
        header += [
            "R: Magic extresist. Supply nets VGND VNB VPB VPWR ideal: "
            f"{removed} R between their pieces removed, pieces merged into the port node.",
            "C: the .ext C of this run (Magic's rc C counts coupling C twice): ground C spread",
            "   over each net's pieces in extresist's shares, coupling C between main nodes.",
        ]
        if signal_r and not net.resistors:
            fail("no R left on signal nets after the supply merge")
        if not signal_r and net.resistors:
            fail(f"{len(net.resistors)} R left on signal nets, where the tech file gives none")
    else:
        header.append("C: Magic ext2spice, cthresh 0; no R.")
    net = canonical_capacitors(Netlist(net.name, kit_ports, net.devices, net.resistors,
                                       net.capacitors))
    write_atomic(out, format_netlist(net, header), "netlist")
    return out


# ---------------------------------------------------------------- routes

ROUTE_SCRIPT = "route.tcl"
ROUTE_FOLDER = "routes"


def read_resistors(path: Path) -> list[tuple[str, str, float]]:
    """resist lines of a .res.ext: (node, node, ohm)."""
    out = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = _quoted(line.split())
        if words[:1] != ["resist"]:
            continue
        try:
            out.append((words[1], words[2], float(words[3])))
        except (IndexError, ValueError):
            raise OlraError(f"{path}:{number}: unreadable resist line '{line.strip()}'") from None
    return out


def resistance_between(resistors: list[tuple[str, str, float]], a: str, b: str,
                       where: str) -> float:
    """Effective R (ohm) from node a to node b of a resistor network."""
    import numpy as np

    if not resistors:
        raise OlraError(f"{where}: no resist line")
    parent: dict[str, str] = {}

    def root(node: str) -> str:
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for x, y, ohm in resistors:
        if not math.isfinite(ohm) or ohm < 0:
            raise OlraError(f"{where}: resist {x} {y} has value {ohm}")
        if ohm == 0:
            parent[root(x)] = root(y)
        else:
            root(x), root(y)
    for node in (a, b):
        if node not in parent:
            raise OlraError(f"{where}: no resist line reaches node {node}")
    if root(a) == root(b):
        raise OlraError(f"{where}: {a} and {b} are joined by zero resistance")

    # the component of a, by conductance matrix with b grounded
    links = [(root(x), root(y), 1.0 / ohm) for x, y, ohm in resistors if ohm > 0]
    reach, todo = {root(a)}, [root(a)]
    while todo:
        node = todo.pop()
        for x, y, _ in links:
            for u, v in ((x, y), (y, x)):
                if u == node and v not in reach:
                    reach.add(v)
                    todo.append(v)
    if root(b) not in reach:
        raise OlraError(f"{where}: {a} and {b} are not connected by R")
    index = {n: i for i, n in enumerate(sorted(reach - {root(b)}))}
    matrix = np.zeros((len(index), len(index)))
    for x, y, g in links:
        if x not in reach or x == y:
            continue
        for u, v in ((x, y), (y, x)):
            if u in index:
                matrix[index[u], index[u]] += g
                if v in index:
                    matrix[index[u], index[v]] -= g
    current = np.zeros(len(index))
    current[index[root(a)]] = 1.0
    ohm = float(np.linalg.solve(matrix, current)[index[root(a)]])
    if not math.isfinite(ohm) or ohm <= 0:
        raise OlraError(f"{where}: R from {a} to {b} is {ohm}")
    return ohm


def route_capacitance(path: Path, node_type: str, labels=("A", "B")) -> float:
    """C to substrate (fF) of a route's one net, from the node lines of its .ext."""
    substrate, nodes, coupling = None, [], 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = _quoted(line.split())
        if not words:
            continue
        try:
            if words[0] == "substrate":
                substrate = words[1]
            elif words[0] == "node":
                nodes.append((words[1], float(words[3]), words[6]))
            elif words[0] == "cap":
                coupling += 1
        except (IndexError, ValueError):
            raise OlraError(f"{path}:{number}: unreadable line '{line.strip()}'") from None
    nets = [n for n in nodes if n[0] != substrate]
    if len(nets) != 1:
        raise OlraError(f"{path}: {len(nets)} nets; an isolated route has one")
    name, aff, kind = nets[0]
    if name not in labels:
        raise OlraError(f"{path}: the net is '{name}', not one of the labels {' '.join(labels)}")
    if kind != node_type:
        raise OlraError(f"{path}: the net lies on Magic type {kind}, not {node_type}")
    if coupling:
        raise OlraError(f"{path}: {coupling} coupling C; an isolated route has none")
    if not math.isfinite(aff) or aff <= 0:
        raise OlraError(f"{path}: no C on the net ({aff} aF)")
    return aff * 1e-3


def route_output(build: Path, route) -> Path:
    return Path(build) / "extract" / ROUTE_FOLDER / f"{route.name}.json"


def extract_route(route, build: Path, cases: Path = Path("tests/cases"), magic: str = "magic",
                  timeout_s: float = 60) -> Path:
    """Magic on one route file: its R from A to B and its C; returns the JSON path."""
    run = Path(build) / "run" / f"extract-route-{route.name}"
    out = route_output(build, route)

    def fail(what: str):
        raise OlraError(f"extract route {route.name}: {what} (run folder {run})")

    gds = (Path(cases) / route.file).resolve()
    _start_run(run, out, MAGIC_DIR / ROUTE_SCRIPT, f"route {route.name}",
               {"gds": _tcl_word(str(gds)), "cell": kit.safe_token(route.name)})
    try:
        routes.check_file(route, cases)
    except OlraError as exc:
        fail(str(exc))

    log = _run_magic(magic, run, timeout_s, fail)

    ext, res_ext = run / f"{route.name}.ext", run / f"{route.name}.res.ext"
    for path in (ext, res_ext):
        if not path.is_file():
            fail(f"Magic wrote no {path.name}")
    try:
        ohm = resistance_between(read_resistors(res_ext), routes.DRIVE_LABEL, routes.FAR_LABEL,
                                 str(res_ext))
        ff = route_capacitance(ext, kit.MAGIC_NODE_TYPE[route.layer])
    except OlraError as exc:
        fail(str(exc))
    result = {
        "route": route.name, "layer": route.layer, "length_um": route.length_um,
        "width_um": route.width_um, "set": route.set, "r_ohm": ohm, "c_ff": ff,
        "magic": magic_version(log), "script": f"olra/magic/{ROUTE_SCRIPT}",
        "gds_sha256": hashlib.sha256(gds.read_bytes()).hexdigest(),
    }
    write_atomic(out, json.dumps(result, indent=1) + "\n", "route extraction")
    return out


def read_route(build: Path, route) -> dict:
    """A route's extraction as olra extract wrote it; missing or garbled fails."""
    path = route_output(build, route)
    try:
        data = json.loads(path.read_text())
    except OSError:
        raise OlraError(f"route {route.name}: no extraction {path} (run olra extract --routes)") \
            from None
    except ValueError as exc:
        raise OlraError(f"route {route.name}: garbled {path}: {exc}") from None
    for key in ("r_ohm", "c_ff", "length_um"):
        value = data.get(key) if isinstance(data, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise OlraError(f"route {route.name}: {path} has no number '{key}'")
    if data.get("route") != route.name or data["length_um"] != route.length_um:
        raise OlraError(f"route {route.name}: {path} is of another route")
    return data
