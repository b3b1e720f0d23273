"""SPEF (IEEE 1481) of the reduced wire models, one *D_NET a file, and OpenSTA's reading of it.

The net joins the driver's output pin u1:<out> and the receiver's input pin u2:A of the two-cell
netlist in sta/stage.v. Pin capacitance is left to the timer (*DESIGN_FLOW "PIN_CAP NONE").
The `olra reduce` step (write_all) is here as well, because it writes the SPEF and has OpenSTA
read it back; olra/wires/reduce.py holds the models alone.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from . import rctree, reduce, routes, scope
from .layers import read_layers
from .route_extract import read_route
from .. import __version__
from ..core import sta
from ..core.errors import OlraError
from ..core.files import csv_text, write_atomic
from ..core.sta import STA_DIR

NET = "route"
DRIVER_PIN = "u1:Y"
LOAD_PIN = "u2:A"
DRIVER_CELL = "sky130_fd_sc_hd__inv_1"
LOAD_CELL = "sky130_fd_sc_hd__inv_1"
C_UNIT = 1e-15    # FF
R_UNIT = 1.0      # OHM
HEADER = """*SPEF "IEEE 1481-1998"
*DESIGN "{design}"
*DATE "not recorded"
*VENDOR "OLRA"
*PROGRAM "{program}"
*VERSION "{version}"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY
"""


def spef_path(build: Path, model: str, net: str) -> Path:
    return Path(build) / "spef" / model / f"{net}.spef"


def _number(x: float) -> str:
    return f"{x:.12g}"


def d_net(model: reduce.Model, net: str, driver: tuple[str, str],
          load: tuple[str, str]) -> list[str]:
    """One *D_NET of the model, its driver and load nodes the two pins; driver and load are
    (instance:pin, full cell name)."""
    def name(node: str) -> str:
        if node == reduce.DRIVER:
            return driver[0]
        if node == reduce.LOAD:
            return load[0]
        return f"{net}:{node}"

    tree = model.tree
    lines = [f"*D_NET {net} {_number(tree.c_total() / C_UNIT)}",
             "*CONN", f"*I {driver[0]} O *D {driver[1]}", f"*I {load[0]} I *D {load[1]}",
             "*CAP"]
    k = 0
    for node in tree.nodes:
        c = tree.cap(node)
        if c > 0:
            k += 1
            lines.append(f"{k} {name(node)} {_number(c / C_UNIT)}")
    lines.append("*RES")
    for k, (a, b, r) in enumerate(tree.resistors, 1):
        lines.append(f"{k} {name(a)} {name(b)} {_number(r / R_UNIT)}")
    lines.append("*END")
    return lines


def header(design: str, program: str) -> str:
    return HEADER.format(design=design, program=program, version=__version__).rstrip("\n")


def spef_text(model: reduce.Model, comment: str, net: str = NET) -> str:
    """The two-cell stage's one *D_NET (sta/stage.v)."""
    lines = [f"// {comment}", header("olra_stage", "olra reduce"), ""]
    lines += d_net(model, net, (DRIVER_PIN, DRIVER_CELL), (LOAD_PIN, LOAD_CELL))
    return "\n".join(lines + [""])


def write_net(build: Path, model: reduce.Model, net: str, layer: str, length_um: float,
              comment: str, scope_list: Path = scope.LIST) -> Path:
    """Write one net's SPEF; a (model, layer) outside the scope, or a net past its greatest
    length, is refused."""
    pair = scope.pair(model.name, layer, scope_list)
    if pair is None:
        raise OlraError(f"SPEF of {net}: {model.name} on {layer} is outside the wire scope "
                        f"({scope_list})")
    if not pair.allows(length_um):
        raise OlraError(f"SPEF of {net}: {model.name} on {layer} is judged up to "
                        f"{pair.greatest_um:g} um, not {length_um:g} um ({scope_list})")
    return write_atomic(spef_path(build, model.name, net), spef_text(model, comment),
                        f"SPEF of {net} ({model.name})")


# reading back

@dataclass
class Net:
    name: str
    total_c: float                      # F
    pins: dict[str, str]                # pin -> I or O
    caps: dict[str, float]              # node -> F
    resistors: list[tuple[str, str, float]]


_UNIT = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "OHM": 1.0, "KOHM": 1e3}


def read_spef(text: str, where: str = "SPEF") -> dict[str, Net]:
    """The *D_NET sections of a SPEF with ground C and R only; a line it cannot place fails."""
    c_unit = r_unit = None
    nets: dict[str, Net] = {}
    current = None
    section = None
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("//")[0].strip()
        if not line:
            continue
        words = line.split()
        head = words[0]
        try:
            if head == "*C_UNIT":
                c_unit = float(words[1]) * _UNIT[words[2].upper()]
            elif head == "*R_UNIT":
                r_unit = float(words[1]) * _UNIT[words[2].upper()]
            elif head == "*D_NET":
                if c_unit is None or r_unit is None:
                    raise ValueError("*D_NET before *C_UNIT and *R_UNIT")
                current = Net(words[1], float(words[2]) * c_unit, {}, {}, [])
                if current.name in nets:
                    raise ValueError(f"net {current.name} twice")
                section = None
            elif head in ("*CONN", "*CAP", "*RES"):
                if current is None:
                    raise ValueError(f"{head} outside a *D_NET")
                section = head
            elif head == "*END":
                if current is None:
                    raise ValueError("*END outside a *D_NET")
                nets[current.name] = current
                current = section = None
            elif current is not None and section == "*CONN" and head in ("*I", "*P"):
                current.pins[words[1]] = words[2]
            elif current is not None and section == "*CAP":
                if len(words) != 3:
                    raise ValueError("a coupling or garbled *CAP entry")
                value = float(words[2]) * c_unit
                if not math.isfinite(value):
                    raise ValueError(f"capacitance {words[2]}")
                current.caps[words[1]] = current.caps.get(words[1], 0.0) + value
            elif current is not None and section == "*RES":
                if len(words) != 4:
                    raise ValueError("a garbled *RES entry")
                current.resistors.append((words[1], words[2], float(words[3]) * r_unit))
            elif current is None and head.startswith("*"):
                continue
            else:
                raise ValueError("unplaced line")
        except (IndexError, KeyError, ValueError) as exc:
            raise OlraError(f"{where} line {n}: {exc}: '{raw.strip()}'") from None
    if current is not None:
        raise OlraError(f"{where}: *D_NET {current.name} has no *END")
    if not nets:
        raise OlraError(f"{where}: no *D_NET")
    return nets


def read_spef_file(path: Path) -> dict[str, Net]:
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise OlraError(f"cannot read {path}: {exc}") from None
    return read_spef(text, str(path))


def sta_wire_capacitance(files: list[Path], liberty: Path, verilog: Path = STA_DIR / "stage.v",
                         run_dir: Path = Path("build/run/sta-spef")) -> dict[str, float]:
    """Read each SPEF in one OpenSTA session on the two-cell netlist; return report_net's wire
    capacitance (F) by file. Any warning or error, or a file with no figure, fails."""
    if not files:
        raise OlraError("no SPEF to read")
    for path in [liberty, verilog, *files]:
        if not Path(path).is_file():
            raise OlraError(f"OpenSTA check: missing file {path}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    lines = [f"read_liberty {Path(liberty).resolve()}", f"read_verilog {Path(verilog).resolve()}",
             "link_design stage", "report_units"]
    for k, path in enumerate(files):
        lines.append(f"read_spef {Path(path).resolve()}")
        lines.append(f'puts "@olra net {k}"')
        lines.append(f"report_net -digits 6 {NET}")
    lines.append("exit")
    script = run_dir / "spef.tcl"
    script.write_text("\n".join(lines) + "\n")
    out = sta.run_sta(script, run_dir)
    found: dict[str, float] = {}
    for label, (low, high) in sta.report_net_caps(out, f"OpenSTA ({run_dir / 'sta.out'})").items():
        current = files[int(label)]
        if low != high:
            raise OlraError(f"OpenSTA: wire capacitance of {current} spans {low} to {high}")
        found[str(current)] = low
    missing = [str(f) for f in files if str(f) not in found]
    if missing:
        raise OlraError(f"OpenSTA gave no wire capacitance for {', '.join(missing[:3])} "
                        f"({run_dir / 'sta.out'})")
    return found


def sta_wire_delay(spef_file: Path, liberty: Path, run_dir: Path) -> dict[str, float]:
    """OpenSTA's delay (s) of net route from u1/Y to u2/A, by the edge at u2/A (rise, fall),
    through sta/stage.tcl."""
    for path in (spef_file, liberty):
        if not Path(path).is_file():
            raise OlraError(f"OpenSTA stage timing: missing file {path}")
    run_dir = Path(run_dir)
    out = sta.run_sta(STA_DIR / "stage.tcl", run_dir,
                      {"OLRA_LIBERTY": str(Path(liberty).resolve()),
                       "OLRA_SPEF": str(Path(spef_file).resolve())})
    paths = sta.read_paths(out, ["u2/A"], f"OpenSTA ({run_dir / 'sta.out'})")
    found: dict[str, float] = {}
    for edge in ("rise", "fall"):
        got = paths.get(edge, {}).get("u2/A")
        if got is None:
            raise OlraError(f"OpenSTA gave no {edge} delay at u2/A ({run_dir / 'sta.out'})")
        if got["edge"] != edge:
            raise OlraError(f"OpenSTA: the {edge} path reaches u2/A on its {got['edge']} edge")
        found[edge] = got["delay"]
    return found



# olra reduce: the check nets from the fitted r and c, and every route's own tree

REPORT = "reduce.csv"


def check_lengths(layer: str, cases: Path) -> list[int]:
    return sorted(r.length_um for r in routes.read_table(cases)
                  if r.layer == layer and r.set in ("B", "L"))


def write_all(build: Path, cases: Path | None = None, liberty: Path | None = None) -> Path:
    """Write every check net's three models (JSON) and, where the wire scope allows, its SPEF;
    read every SPEF in OpenSTA; report each model's kept figures on every route tree."""
    build = Path(build)
    cases = routes.CASES if cases is None else Path(cases)
    liberty = build / "lib" / "rc" / "olra_tt.lib" if liberty is None else Path(liberty)
    for folder in [build / "reduce", build / "spef"]:
        for old in folder.glob("*/*"):
            old.unlink()
    rows = []
    written: dict[str, float] = {}
    for fit in read_layers(build):
        layer = fit["layer"]
        r_per_um, c_per_um = float(fit["r_fit_ohm_per_um"]), float(fit["c_fit_ff_per_um"])
        for length in check_lengths(layer, cases):
            net = reduce.net_name(layer, length)
            tree = rctree.uniform(r_per_um * length, c_per_um * length * 1e-15, name=net)
            load = rctree.chain_load(tree)
            for name in reduce.MODELS:
                model = reduce.reduce(tree, load, name)
                record = reduce.model_record(model, net, layer, length, tree, load,
                                             "fitted r and c (set A) x length")
                reduce.write_model(build, record)
                pair = scope.pair(name, layer)
                if pair is None:
                    spef_note = "not written: outside the wire scope"
                elif not pair.allows(length):
                    spef_note = f"not written: past the greatest length {pair.greatest_um:g} um"
                else:
                    path = write_net(build, model, net, layer, length,
                                     f"{name} model of {net} from the fitted r and c: "
                                     f"generated by olra reduce")
                    written[str(path)] = model.tree.c_total()
                    spef_note = "written"
                rows.append(_row(net, "fit", name, tree, load, model, spef_note))
    for route in routes.read_table(cases):
        data = read_route(build, route)
        tree = rctree.uniform(float(data["r_ohm"]), float(data["c_ff"]) * 1e-15, name=route.name)
        load = rctree.chain_load(tree)
        for name in reduce.MODELS:
            rows.append(_row(route.name, "route", name, tree, load,
                             reduce.reduce(tree, load, name),
                             "not written: route tree, kept figures only"))

    if not written:
        raise OlraError("olra reduce wrote no SPEF")
    got = sta_wire_capacitance([Path(p) for p in written], liberty,
                               run_dir=build / "run" / "sta-spef")
    for path, c_total in written.items():
        # report_net prints six decimals of the library's unit
        if abs(got[path] - c_total) > 0.5e-6 * 1e-12 + 1e-9 * c_total:
            raise OlraError(f"OpenSTA reads {got[path]:.6g} F of wire C from {path}, "
                            f"not {c_total:.6g} F")

    text = csv_text(rows, "Reduced models and their kept R_path, C_tot, T_D: generated by olra "
                    "reduce", digits=9)
    return write_atomic(build / "report" / REPORT, text, "reduce report")


def _row(net: str, source: str, name: str, tree: rctree.RCTree, load: str, model: reduce.Model,
         spef_note: str) -> dict:
    want = reduce.tree_figures(tree, load)
    errors = reduce.kept(tree, load, model)
    return {"net": net, "source": source, "model": name, "r_path_ohm": want["r_path"],
            "c_total_ff": want["c_total"] * 1e15, "elmore_ps": want["elmore"] * 1e12,
            "r_path_error": errors["r_path"], "c_total_error": errors["c_total"],
            "elmore_error": errors["elmore"], "spef": spef_note}
