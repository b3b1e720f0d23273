"""The Resizer as a peer: rsz::find_buffer_max_wire_length beside OLRA's ngspice L_s."""
from __future__ import annotations

import csv
import math
import os
import signal
import subprocess
from pathlib import Path

from ..cells import delivered, liberty_model
from ..chain import drive, results
from ..core import jobs, kit
from ..core.corner import Corner
from ..core.errors import OlraError
from ..core.files import PACKAGE, csv_text, read_csv, read_rows, write_atomic
from ..wires.layers import read_layers

# one input and one output: the Resizer's length takes a buffer-like cell
CELLS = ("inv_1", "clkbuf_4", "buf_8")
# multi-input cells, run to record openroad's crash in Resizer::findMaxWireLength
CRASHES = ("nand3_2", "mux2i_1", "a22oi_1")
WAYS = ("kit_layer", "setrc", "olra")
STATES = ("fresh", "after")
SCRIPT = PACKAGE.parent / "sta" / "resizer.tcl"
CORNER = "tt"
TIMEOUT_S = 300
RESIZER = "resizer.csv"
REPORT = "peers.csv"
FIELDS = ("cell", "way", "layer", "state", "r_ohm_per_m", "c_f_per_m", "length_m",
          "target_rise_s", "target_fall_s")
WAY_TEXT = {"kit_layer": "kit tt Liberty, set_wire_rc -layer (techlef)",
            "setrc": "kit tt Liberty, the flow's setRC.tcl",
            "olra": "OLRA's Liberty, OLRA's fitted r and c"}


def at_tt(corner: Corner) -> None:
    if corner.name != CORNER:
        raise OlraError(f"the Resizer peer runs at {CORNER}, not {corner.name}")


def olra_variant() -> str:
    return delivered.pairs()[0][0]


def liberty_of(way: str, build: Path, corner: Corner) -> Path:
    if way == "olra":
        path = Path(build) / "lib" / olra_variant() / f"olra_{corner.name}.lib"
        if not path.is_file():
            raise OlraError(f"no Liberty {path} (run olra liberty)")
        return path
    return corner.kit_lib


def fitted_rc(build: Path) -> str:
    """Every layer's fitted r and c in the Liberty's units, kOhm/um and pF/um."""
    words = []
    for row in read_layers(build):
        words += [row["layer"], f"{float(row['r_fit_ohm_per_um']) / 1000:.9g}",
                  f"{float(row['c_fit_ff_per_um']) / 1000:.9g}"]
    return " ".join(words)


def _row(fields: list[str], where: str) -> dict:
    if len(fields) != len(FIELDS):
        raise OlraError(f"{where}: a row of {len(fields)} fields, not {len(FIELDS)}: {fields}")
    row = dict(zip(FIELDS, fields))
    for key in FIELDS[4:]:
        try:
            row[key] = float(row[key])
        except ValueError:
            raise OlraError(f"{where}: {key} is '{row[key]}'") from None
        if not math.isfinite(row[key]) or row[key] < 0:
            raise OlraError(f"{where}: {key} is {row[key]}")
    return row


def run_one(cell: str, way: str, build: Path, run_dir: Path, corner: Corner) -> dict:
    """One openroad process for a cell and way: its rows, and a status of ok or the crash. A
    run that exits by itself without every row fails."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / "lengths.csv"
    out.unlink(missing_ok=True)
    env = {k: v for k, v in os.environ.items() if not k.startswith("OLRA_")}
    env.update(OLRA_CELL=kit.short_name(cell), OLRA_WAY=way,
               OLRA_LIBERTY=str(liberty_of(way, build, corner).resolve()), OLRA_OUT=str(out.resolve()))
    if way == "olra":
        env["OLRA_RC"] = fitted_rc(build)
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPT.resolve())]
    try:
        with open(run_dir / "openroad.log", "w") as log:
            proc = subprocess.run(command, cwd=run_dir, stdout=log, stderr=subprocess.STDOUT,
                                  env=env, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise OlraError("openroad is not on PATH") from None
    except subprocess.TimeoutExpired:
        if kit.short_name(cell) in CRASHES:
            return {"cell": kit.short_name(cell), "way": way, "rows": [],
                    "status": f"time-out after {TIMEOUT_S} s"}
        raise OlraError(f"openroad passed its time-out of {TIMEOUT_S} s ({cell} {way})") from None
    where = f"openroad {cell} {way} ({run_dir / 'openroad.log'})"
    rows = []
    if out.is_file():
        rows = [_row(fields, where) for fields in csv.reader(out.read_text().splitlines())]
    try:
        ended = status(proc.returncode, rows, where)
    except OlraError as exc:
        # a cell known to stop openroad stands as not run, however the run ends
        if kit.short_name(cell) not in CRASHES:
            raise
        ended = f"failed: {exc}"
    return {"cell": kit.short_name(cell), "way": way, "rows": rows, "status": ended}


def status(returncode: int, rows: list[dict], where: str) -> str:
    """ok, or the signal that ended the process; an exit of its own with rows missing, or a
    non-zero exit, fails."""
    if returncode < 0:
        try:
            name = signal.Signals(-returncode).name
        except ValueError:
            name = "unknown"
        return f"crash: signal {-returncode} ({name})"
    if returncode != 0:
        raise OlraError(f"{where}: exit {returncode}")
    want = {(layer, state) for layer in kit.LAYERS for state in STATES}
    have = [(r["layer"], r["state"]) for r in rows]
    if sorted(have) != sorted(want):
        raise OlraError(f"{where}: rows for {sorted(set(have))}, not every layer in both states")
    return "ok"


def planned() -> list[tuple[str, str]]:
    return [(c, w) for c in CELLS for w in WAYS] + [(c, "kit_layer") for c in CRASHES]


def run_resizer(build: Path, corner: Corner) -> Path:
    """Every (cell, way) in its own process; build/report/resizer.csv."""
    at_tt(corner)
    build = Path(build)
    (build / "report" / RESIZER).unlink(missing_ok=True)
    todo = [jobs.Job(f"resizer-{c}-{w}", run_one,
                      (c, w, build, build / "run" / f"resizer-{c}-{w}", corner))
            for c, w in planned()]
    done = jobs.run(todo)
    rows = []
    for c, w in planned():
        got = done[f"resizer-{c}-{w}"]
        if got["status"] != "ok" and c not in CRASHES:
            raise OlraError(f"openroad {c} {w}: {got['status']} (build/run/resizer-{c}-{w})")
        found = {(r["layer"], r["state"]): r for r in got["rows"]}
        for layer in kit.LAYERS:
            for state in STATES:
                r = found.get((layer, state))
                rows.append({"cell": c, "way": w, "layer": layer, "state": state,
                             "status": got["status"],
                             "length_um": r["length_m"] * 1e6 if r else "",
                             "r_ohm_per_um": r["r_ohm_per_m"] * 1e-6 if r else "",
                             "c_ff_per_um": r["c_f_per_m"] * 1e9 if r else "",
                             "target_rise_ps": r["target_rise_s"] * 1e12 if r else "",
                             "target_fall_ps": r["target_fall_s"] * 1e12 if r else ""})
    return write_atomic(build / "report" / RESIZER, csv_text(rows, (
        "rsz::find_buffer_max_wire_length of each cell, way and layer, in a fresh session and "
        "after rsz::find_max_wire_length, with the target slews it used: generated by olra "
        "resizer")), "Resizer lengths")


def read_resizer(build: Path) -> list[dict]:
    return read_rows(Path(build) / "report" / RESIZER, "olra resizer")


def slews_for(build: Path, cell: str) -> tuple[tuple[float, float], ...]:
    """The distinct (rise, fall) target slews (s) of a cell's ok rows, in order."""
    out = []
    for r in read_resizer(build):
        if r["cell"] != kit.short_name(cell) or r["status"] != "ok":
            continue
        pair = (float(r["target_rise_ps"]) * 1e-12, float(r["target_fall_ps"]) * 1e-12)
        if pair not in out:
            out.append(pair)
    return tuple(out)


# beside OLRA's L_s

def table_edges(lib_path: Path, cell: str, corner: Corner) -> dict:
    """The cell's input pin capacitance (pF, the larger) and its timing tables' index ranges."""
    name = kit.full_name(cell)
    if Path(lib_path) == corner.kit_lib:
        found = liberty_model.read_kit_cell(lib_path, name)
    else:
        cells = {c.name: c for c in liberty_model.read_library(lib_path).cells}
        if name not in cells:
            raise OlraError(f"{lib_path}: no cell {name}")
        found = cells[name]
    tables = [getattr(t, k) for out in found.output_pins for t in out.timing
              for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
    if not tables or len(found.input_pins) != 1:
        raise OlraError(f"{lib_path}: {name} has no timing table or not one input")
    pin = found.input_pins[0]
    return {"pin_pf": max(pin.rise_capacitance, pin.fall_capacitance),
            "last_load_pf": min(t.index_2[-1] for t in tables),
            "first_slew_ns": max(t.index_1[0] for t in tables),
            "last_slew_ns": min(t.index_1[-1] for t in tables)}


def olra_l_s(build: Path, cell: str) -> dict | None:
    """OLRA's chain result of a cell with lengths on the first delivered pair, or None."""
    path = results.result_path(build, olra_variant(), CORNER, cell)
    if not path.is_file():
        return None
    data = results.load(build, olra_variant(), CORNER, cell)
    return data if data["layers"] else None


def matching(layer: dict, rise_s: float, fall_s: float) -> dict | None:
    for at in layer.get("l_s_at_slews", []):
        if math.isclose(at["rise_slew_s"], rise_s, rel_tol=1e-9, abs_tol=1e-18) \
                and math.isclose(at["fall_slew_s"], fall_s, rel_tol=1e-9, abs_tol=1e-18):
            return at
    return None


def drive_limits(build: Path) -> dict[tuple[str, str], tuple[float, float]]:
    """(L_cap, L_slew) in um of each cell and layer of the first delivered pair at tt, from
    build/report/drive.csv."""
    path = Path(build) / "report" / drive.REPORT
    rows = read_csv(path, "olra drive")
    out = {}
    for r in rows:
        if (r["variant"], r["corner"]) == (olra_variant(), CORNER):
            out[(r["cell"], r["layer"])] = (float(r["l_cap_um"]), float(r["l_slew_um"]))
    if not out:
        raise OlraError(f"{path}: no row of {olra_variant()} {CORNER}")
    return out


def write_report(build: Path, corner: Corner) -> Path:
    """build/report/peers.csv: each Resizer length beside OLRA's L_s at the same input slews,
    with whether the Resizer read past the driver's tables there."""
    at_tt(corner)
    build = Path(build)
    edges = {}
    chains = {}
    limits = {}
    rows = []
    for r in read_resizer(build):
        cell, way = r["cell"], r["way"]
        row = {"cell": cell, "way": way, "layer": r["layer"], "state": r["state"],
               "resizer_um": r["length_um"], "target_rise_ps": r["target_rise_ps"],
               "target_fall_ps": r["target_fall_ps"], "olra_l_s_um": "", "olra_l_s_edge": "",
               "olra_l_s_bracket_pct": "", "error_pct": "", "c_total_pf": "",
               "last_load_pf": "", "past_load": "", "slew_in_tables": "", "olra_l_s_past": "",
               "headline": "no", "note": ""}
        if r["status"] != "ok":
            row["note"] = f"not run: openroad {r['status']} in Resizer::findMaxWireLength"
            rows.append(row)
            continue
        if cell in CRASHES:
            row["note"] = "ran, but a cell of more inputs has no L_s of OLRA's beside it"
            rows.append(row)
            continue
        if (cell, way) not in edges:
            edges[(cell, way)] = table_edges(liberty_of(way, build, corner), cell, corner)
        e = edges[(cell, way)]
        length = float(r["length_um"])
        c_total = float(r["c_ff_per_um"]) * length * 1e-3 + e["pin_pf"]
        slews = (float(r["target_rise_ps"]), float(r["target_fall_ps"]))
        row.update(c_total_pf=c_total, last_load_pf=e["last_load_pf"],
                   past_load="yes" if c_total > e["last_load_pf"] * (1 + 1e-9) else "no",
                   slew_in_tables="below" if min(slews) < e["first_slew_ns"] * 1e3 else
                   "above" if max(slews) > e["last_slew_ns"] * 1e3 else "inside")
        if cell not in chains:
            chains[cell] = olra_l_s(build, cell)
        data = chains[cell]
        if data is None:
            row["note"] = "OLRA's L_s: not run in this build"
        else:
            at = matching(data["layers"].get(r["layer"], {}), slews[0] * 1e-12,
                          slews[1] * 1e-12)
            if at is None:
                raise OlraError(f"{results.result_path(build, olra_variant(), CORNER, cell)}: no "
                                f"L_s on {r['layer']} at {slews[0]:g} and {slews[1]:g} ps "
                                f"(run olra all, which takes the Resizer's slews)")
            if not limits:
                limits.update(drive_limits(build))
            l_cap, l_slew = limits[(cell, r["layer"])]
            lo, hi = at["l_s_bracket_um"]
            row.update(olra_l_s_um=at["l_s_um"], olra_l_s_edge=at["l_s_edge"],
                       olra_l_s_bracket_pct=(hi - lo) / at["l_s_um"] * 100,
                       error_pct=(length / at["l_s_um"] - 1) * 100,
                       olra_l_s_past=drive.past(at["l_s_um"], l_cap, l_slew))
            row["headline"] = "yes" if (row["past_load"], row["olra_l_s_past"]) == ("no", "no") \
                else "no"
        rows.append(row)
    return write_atomic(build / "report" / REPORT, csv_text(rows, (
        f"The Resizer's buffer wire length beside OLRA's ngspice L_s ({olra_variant()}, "
        f"{CORNER}) at the same input slews; past_load: the wire and pin C at that length past "
        f"the driver's last table load; headline: neither past the tables nor OLRA's L_s past "
        f"L_cap or L_slew: generated by olra peers")), "peer report")
