"""Reduced wire models: elmore, pi1 and pi3. Each keeps the tree's R_path, C_tot and T_D."""
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

from . import rctree
from ..core.errors import OlraError
from ..core.files import write_atomic

MODELS = ("elmore", "pi1", "pi3")
DRIVER = "drv"
LOAD = "load"
# a reduced model must keep the tree's figures to this relative error
KEEP = 1e-9


@dataclass
class Model:
    name: str
    tree: rctree.RCTree

    @property
    def load(self) -> str:
        return LOAD

    def figures(self) -> dict[str, float]:
        return {"r_path": self.tree.r_path(LOAD), "c_total": self.tree.c_total(),
                "elmore": self.tree.elmore(LOAD)}


def tree_figures(tree: rctree.RCTree, load: str) -> dict[str, float]:
    return {"r_path": tree.r_path(load), "c_total": tree.c_total(), "elmore": tree.elmore(load)}


def _close(a: float, b: float, scale: float) -> bool:
    return abs(a - b) <= KEEP * scale


def elmore(tree: rctree.RCTree, load: str) -> Model:
    """One capacitor node: R_a = T_D / C_tot from the driver, C_tot on it, R_path - R_a on."""
    r_path, c_total, t_d = tree.r_path(load), tree.c_total(), tree.elmore(load)
    if c_total == 0:
        raise OlraError(f"{tree.name}: no capacitance to reduce")
    r_a = t_d / c_total
    r_b = r_path - r_a
    if _close(r_a, 0.0, r_path):
        return Model("elmore", rctree.RCTree(DRIVER, [(DRIVER, LOAD, r_path)], {DRIVER: c_total},
                                             f"{tree.name} elmore"))
    if _close(r_b, 0.0, r_path):
        return Model("elmore", rctree.RCTree(DRIVER, [(DRIVER, LOAD, r_path)], {LOAD: c_total},
                                             f"{tree.name} elmore"))
    return Model("elmore", rctree.RCTree(DRIVER, [(DRIVER, "1", r_a), ("1", LOAD, r_b)],
                                         {"1": c_total}, f"{tree.name} elmore"))


def pi1(tree: rctree.RCTree, load: str) -> Model:
    """C_near at the driver, R_path, C_far = T_D / R_path at the load."""
    r_path, c_total, t_d = tree.r_path(load), tree.c_total(), tree.elmore(load)
    c_far = t_d / r_path
    c_near = c_total - c_far
    if c_near < 0 and -c_near <= KEEP * c_total:
        c_near = 0.0
    return Model("pi1", rctree.RCTree(DRIVER, [(DRIVER, LOAD, r_path)],
                                      {DRIVER: c_near, LOAD: c_far}, f"{tree.name} pi1"))


def pi3(tree: rctree.RCTree, load: str) -> Model:
    """R_path in three equal parts. Each node's C goes to the two model nodes around the point
    where its branch leaves the path, in proportion to its distance from each."""
    r_path = tree.r_path(load)
    nodes = [DRIVER, "1", "2", LOAD]
    caps = [[] for _ in nodes]
    for node, c in tree.caps.items():
        x = min(max(tree.shared(node, load), 0.0), r_path) / r_path * 3
        j = min(int(x), 2)
        share = x - j
        caps[j].append(c * (1 - share))
        caps[j + 1].append(c * share)
    third = r_path / 3
    resistors = [(DRIVER, "1", third), ("1", "2", third), ("2", LOAD, third)]
    return Model("pi3", rctree.RCTree(DRIVER, resistors,
                                      {n: math.fsum(c) for n, c in zip(nodes, caps)},
                                      f"{tree.name} pi3"))


REDUCERS = {"elmore": elmore, "pi1": pi1, "pi3": pi3}


def reduce(tree: rctree.RCTree, load: str, model: str) -> Model:
    if model not in REDUCERS:
        raise OlraError(f"unknown model '{model}'; OLRA's models are {', '.join(MODELS)}")
    return REDUCERS[model](tree, load)


def kept(tree: rctree.RCTree, load: str, model: Model) -> dict[str, float]:
    """Relative error of the model's R_path, C_tot and T_D against the tree's."""
    want, got = tree_figures(tree, load), model.figures()
    out = {}
    for key, value in want.items():
        scale = abs(value) if value else 1.0
        out[key] = abs(got[key] - value) / scale
    return out


# the nets of the wire check

def net_name(layer: str, length_um: float) -> str:
    return f"{layer}_{length_um:g}um"


def model_path(build: Path, model: str, net: str) -> Path:
    return Path(build) / "reduce" / model / f"{net}.json"


def model_record(model: Model, net: str, layer: str, length_um: float, tree: rctree.RCTree,
                 load: str, source: str) -> dict:
    return {"net": net, "model": model.name, "layer": layer, "length_um": length_um,
            "source": source, "driver": DRIVER, "load": LOAD,
            "resistors": [[a, b, r] for a, b, r in model.tree.resistors],
            "caps": dict(sorted(model.tree.caps.items())),
            "tree": tree_figures(tree, load), "model_figures": model.figures()}


def write_model(build: Path, record: dict) -> Path:
    path = model_path(build, record["model"], record["net"])
    text = json.dumps(record, indent=1, sort_keys=True) + "\n"
    return write_atomic(path, text, f"{record['model']} model of {record['net']}")


def read_model(build: Path, model: str, net: str) -> Model:
    path = model_path(build, model, net)
    try:
        record = json.loads(path.read_text())
        resistors = [(str(a), str(b), float(r)) for a, b, r in record["resistors"]]
        caps = {str(n): float(c) for n, c in record["caps"].items()}
        if record["model"] != model or record["net"] != net:
            raise KeyError("model or net")
    except OSError as exc:
        raise OlraError(f"cannot read {path}: {exc} (run olra reduce)") from None
    except (ValueError, KeyError, TypeError, AttributeError) as exc:
        raise OlraError(f"{path}: garbled model record ({exc})") from None
    return Model(model, rctree.RCTree(DRIVER, resistors, caps, f"{net} {model}"))
