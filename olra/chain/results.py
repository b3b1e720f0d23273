"""The chain result file: its path, the slowest state and pin of its records, and its checks."""
from __future__ import annotations

import hashlib
import json
import math
from pathlib import Path

from .deck import EDGES
from ..cells import functions, tables
from ..core import kit
from ..core.errors import OlraError
from ..core.files import read_json


def result_path(build: Path, variant: str, corner: str, cell: str) -> Path:
    return Path(build) / "chain" / variant / corner / f"{kit.full_name(cell)}.json"


def sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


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


def flat_figures(got: dict) -> dict:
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
    data = read_json(path, f"no chain result {path}: run olra intrinsic or olra drive")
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
