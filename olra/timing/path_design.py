"""The buffered met2 path as designed: its stages, pins and edges, its route and its variant."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..cells import delivered, liberty_model
from ..core import kit
from ..core.corner import Corner
from ..core.errors import OlraError
from ..wires import rctree, routes
from ..wires.route_extract import read_route


LAYER = "met2"
SEGMENT_UM = 1000
CORNER = "tt"                    # the route is specified at tt (architecture 4.8)
VARIANTS = ("rc", "c")           # the first whose delivered list holds every arc of the cells
INPUT_SLEW = 50e-12              # s, set_input_transition 0.05 of sta/path.tcl
# the input slew OpenSTA reports at u0/A, and ngspice measures, must be INPUT_SLEW this closely
SLEW_MATCH = 1e-3
MODEL = "pi3"                    # the gated model; pi1 and elmore are reported where in scope
DESIGN = "olra_path"
EDGES = ("rise", "fall")         # the input's edge at u0/A


@dataclass(frozen=True)
class Stage:
    inst: str
    cell: str
    net_in: str
    net_out: str


# sta/path.v, in path order
STAGES = (Stage("u0", "clkbuf_4", "in", "n1"), Stage("u1", "buf_8", "n1", "n2"),
          Stage("u2", "buf_8", "n2", "n3"), Stage("u3", "buf_8", "n3", "n4"),
          Stage("u4", "inv_1", "n4", "out"))
NETS = ("n1", "n2", "n3", "n4")
CELLS = tuple(dict.fromkeys(s.cell for s in STAGES))


@dataclass(frozen=True)
class Pin:
    name: str          # u1/A
    node: str          # ngspice node
    kind: str          # input or output
    edge: dict         # input edge -> this pin's edge


def _flip(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


def pins(corner: Corner) -> list[Pin]:
    """Every pin from u0/A to u4/A, with its ngspice node and its edge for each input edge."""
    out = []
    edge = {e: e for e in EDGES}
    for k, stage in enumerate(STAGES):
        pin, opin, sense = liberty_model.cell_pins(stage.cell, corner)
        node = "in" if k == 0 else f"{stage.net_in}_{wire_load()}"
        out.append(Pin(f"{stage.inst}/{pin}", node, "input", dict(edge)))
        if stage.net_out == "out":
            break
        if sense == "negative_unate":
            edge = {e: _flip(v) for e, v in edge.items()}
        out.append(Pin(f"{stage.inst}/{opin}", f"{stage.net_out}_n0", "output", dict(edge)))
    return out


def wire_load() -> str:
    return f"n{rctree.SEGMENTS}"


def variant(build: Path, corner: Corner, delivered_list: Path = delivered.LIST) -> str:
    """The first of rc, c whose tt pair is delivered, leaves none of the path's cells out and
    whose written Liberty holds every arc of them."""
    why = []
    for v in VARIANTS:
        if not delivered.is_delivered(v, CORNER, delivered_list):
            why.append(f"{v}: {v}/{CORNER} is not a delivered pair")
            continue
        out = [c for c in CELLS if c in delivered.left_out(v, CORNER, delivered_list)]
        if out:
            why.append(f"{v}: leaves {', '.join(out)} out")
            continue
        missing = missing_arcs(liberty_path(build, v), corner)
        if missing:
            why.append(f"{v}: {liberty_path(build, v)} lacks {', '.join(missing)}")
            continue
        return v
    raise OlraError("no variant for the path: " + "; ".join(why))


def liberty_path(build: Path, variant_name: str) -> Path:
    return Path(build) / "lib" / variant_name / f"olra_{CORNER}.lib"


def missing_arcs(lib_path: Path, corner: Corner) -> list[str]:
    """Arcs of the path's cells (cell/pin->output) that a Liberty lacks; a missing file fails."""
    if not Path(lib_path).is_file():
        raise OlraError(f"no Liberty {lib_path} (run olra liberty)")
    lib = liberty_model.read_library(lib_path)
    cells = {c.name: c for c in lib.cells}
    missing = []
    for cell in CELLS:
        pin, opin, _ = liberty_model.cell_pins(cell, corner)
        found = cells.get(kit.full_name(cell))
        timed = set()
        if found is not None:
            for out in found.output_pins:
                if out.name == opin:
                    timed = {t.related_pin for t in out.timing}
        if pin not in timed:
            missing.append(f"{cell}/{pin}->{opin}")
    return missing


def segment(build: Path, cases: Path = routes.CASES) -> dict:
    """The route of every net: the 1000 um met2 test route's extraction."""
    found = [r for r in routes.read_table(cases)
             if r.layer == LAYER and r.length_um == SEGMENT_UM]
    if len(found) != 1:
        raise OlraError(f"no single {SEGMENT_UM} um {LAYER} route in {cases}/{routes.TABLE}")
    return read_route(build, found[0])


def segment_tree(data: dict) -> rctree.RCTree:
    return rctree.uniform(float(data["r_ohm"]), float(data["c_ff"]) * 1e-15,
                          name=data["route"])


def receiver(corner: Corner) -> str:
    return pins(corner)[-1].name


def path_delay(got: dict, edge: str, corner: Corner) -> float:
    path_pins = pins(corner)
    return got[edge][path_pins[-1].name]["arrival"] - got[edge][path_pins[0].name]["arrival"]


def check_input_slew(slew: float, where: str, at: str = STAGES[0].inst) -> None:
    """The slew at the path's first pin (u0/A here) is set_input_transition's and the deck's
    ramp."""
    if not abs(slew / INPUT_SLEW - 1) <= SLEW_MATCH:
        raise OlraError(f"{where}: the input slew at {at} is {slew * 1e12:.4g} ps, "
                        f"not {INPUT_SLEW * 1e12:g} ps")
