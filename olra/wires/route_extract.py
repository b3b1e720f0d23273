"""Route extraction: Magic on one test route file, its R from A to B and its C to substrate."""
from __future__ import annotations

import hashlib
import json
import math
from pathlib import Path

from . import routes
from ..core import kit
from ..core.errors import OlraError
from ..core.files import write_atomic
from ..core.magic import MAGIC_DIR, magic_version, quoted, run_magic, start_run, tcl_word

ROUTE_SCRIPT = "route.tcl"
ROUTE_FOLDER = "routes"


def read_resistors(path: Path) -> list[tuple[str, str, float]]:
    """resist lines of a .res.ext: (node, node, ohm)."""
    out = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = quoted(line.split())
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
        words = quoted(line.split())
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
    start_run(run, out, MAGIC_DIR / ROUTE_SCRIPT, f"route {route.name}",
               {"gds": tcl_word(str(gds)), "cell": kit.safe_token(route.name)})
    try:
        routes.check_file(route, cases)
    except OlraError as exc:
        fail(str(exc))

    log = run_magic(magic, run, timeout_s, fail)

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
