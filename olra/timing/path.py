"""The buffered met2 path: OpenSTA with OLRA's Liberty and SPEF against ngspice, and its SDF."""
from __future__ import annotations

import math
import os
from pathlib import Path

from .path_design import (CORNER, EDGES, LAYER, MODEL, liberty_path, path_delay, pins, receiver,
                          segment, segment_tree, variant)
from .path_spice import simulate
from .path_sta import (CALCULATORS, check_sdf, check_wire_c, not_timed, spef_file, spef_text,
                       time_path)
from ..core.corner import Corner
from ..core.errors import OlraError
from ..core.files import csv_text, read_rows, write_atomic
from ..wires import check, reduce, routes

REPORT = "path.csv"
STAGE_REPORT = "path_stages.csv"


# the step


def compare(sta: dict, spice: dict, corner: Corner) -> list[dict]:
    """Path delay of each input edge, OpenSTA against ngspice; each tool's receiver edge must be
    the same."""
    rows = []
    for edge in EDGES:
        mine, ref = sta[edge][receiver(corner)], spice[edge][receiver(corner)]
        if mine["edge"] != ref["edge"]:
            raise OlraError(f"input {edge}: OpenSTA's path reaches {receiver(corner)} on its "
                            f"{mine['edge']} edge, ngspice's on its {ref['edge']} edge")
        rows.append({"edge": edge, "receiver_edge": ref["edge"],
                     "sta_ps": path_delay(sta, edge, corner) * 1e12,
                     "ngspice_ps": path_delay(spice, edge, corner) * 1e12,
                     "error_pct": check.error_pct(path_delay(sta, edge, corner),
                                                  path_delay(spice, edge, corner))})
    return rows


def stage_rows(sta: dict, spice: dict, corner: Corner) -> list[dict]:
    """Each pin's arrival and slew in both tools, and the stage's own delay (from the pin
    before)."""
    rows = []
    path_pins = pins(corner)
    for edge in EDGES:
        for j, p in enumerate(path_pins):
            a, b = sta[edge][p.name], spice[edge][p.name]
            if a["edge"] != b["edge"]:
                raise OlraError(f"input {edge}: {p.name} on its {a['edge']} edge in OpenSTA, "
                                f"its {b['edge']} edge in ngspice")
            row = {"edge": edge, "pin": p.name, "pin_edge": b["edge"],
                   "sta_arrival_ps": a["arrival"] * 1e12,
                   "ngspice_arrival_ps": b["arrival"] * 1e12,
                   "sta_incr_ps": "", "ngspice_incr_ps": "", "incr_error_pct": "",
                   "sta_slew_ps": a["slew"] * 1e12, "ngspice_slew_ps": b["slew"] * 1e12,
                   "slew_error_pct": check.error_pct(a["slew"], b["slew"])}
            if j:
                prev = path_pins[j - 1].name
                da = a["arrival"] - sta[edge][prev]["arrival"]
                db = b["arrival"] - spice[edge][prev]["arrival"]
                row.update(sta_incr_ps=da * 1e12, ngspice_incr_ps=db * 1e12,
                           incr_error_pct=check.error_pct(da, db))
            rows.append(row)
    return rows


def configurations(variant_name: str) -> list[tuple[str, str, str]]:
    """(library, model, calculator) of each timing: OLRA's Liberty with every model, the gated
    model with each other calculator, and the kit's Liberty with the gated model."""
    olra = f"olra_{variant_name}"
    out = [(olra, model, CALCULATORS[0]) for model in reduce.MODELS]
    out += [(olra, MODEL, calc) for calc in CALCULATORS[1:]]
    return out + [("kit", MODEL, CALCULATORS[0])]


def clear(build: Path) -> None:
    """The reports, SPEF and SDF of an earlier run, so that none outlives its timing."""
    build = Path(build)
    for name in (REPORT, STAGE_REPORT):
        (build / "report" / name).unlink(missing_ok=True)
    for old in [*(build / "sdf").glob("path-*.sdf"), *(build / "spef" / "path").glob("*.spef")]:
        old.unlink()


def run(build: Path, corner: Corner, cases: Path = routes.CASES) -> Path:
    """olra path: ngspice, then OpenSTA in each configuration; every SDF written is read back.
    Writes build/report/path.csv and path_stages.csv."""
    build = Path(build)
    if corner.name != CORNER:
        raise OlraError(f"the path is specified at {CORNER}, not {corner.name}")
    clear(build)
    v = variant(build, corner)
    data = segment(build, cases)
    tree = segment_tree(data)
    length = float(data["length_um"])
    spice = simulate(build, v, build / "run" / "path", corner, cases)
    libraries = {f"olra_{v}": liberty_path(build, v), "kit": corner.kit_lib}
    rows, stages = [], []
    for lib_name, model, calc in configurations(v):
        base = {"library": lib_name, "model": model, "calculator": calc}
        why = not_timed(model, length)
        if why:
            rows += [{**base, "edge": edge, "timed": "no", "judged": "no", "reason": why}
                     for edge in EDGES]
            continue
        spef_path = spef_file(build, model)
        if not spef_path.is_file():
            write_atomic(spef_path, spef_text(
                tree, model, f"{model} model of the path's four {LAYER} nets, each the "
                f"{length:g} um route's extraction: generated by olra path", length, corner),
                f"path SPEF ({model})")
        name = f"path-{lib_name}-{model}-{calc}"
        sdf = build / "sdf" / f"{name}.sdf"
        timed = time_path(libraries[lib_name], build / "run" / f"{name}-spef",
                          spef_path=spef_path, sdf_out=sdf, calculator=calc, corner=corner)
        check_wire_c(timed["wire_c"], tree, f"{name} SPEF")
        back = time_path(libraries[lib_name], build / "run" / f"{name}-sdf", sdf_in=sdf,
                         calculator=calc, corner=corner)
        sdf_errors = check_sdf(timed["pins"], back["pins"], f"{name}: {sdf}", corner)
        judged = "yes" if (lib_name, model, calc) == (f"olra_{v}", MODEL, CALCULATORS[0]) else "no"
        for row, sdf_error in zip(compare(timed["pins"], spice, corner), sdf_errors):
            rows.append({**base, **row, "timed": "yes", "judged": judged,
                         "sdf_error_pct": sdf_error, "reason": ""})
        if judged == "yes":
            stages = stage_rows(timed["pins"], spice, corner)
    columns = ["edge", "library", "model", "calculator", "timed", "judged", "receiver_edge",
               "sta_ps", "ngspice_ps", "error_pct", "sdf_error_pct", "reason"]
    rows = [{c: r.get(c, "") for c in columns} | {"corner": corner.name, "variant": v} for r in rows]
    report = build / "report"
    write_atomic(report / STAGE_REPORT, csv_text(stages, (
        f"The path pin by pin, input edge rise and fall: OpenSTA ({MODEL} SPEF, OLRA's {v} "
        f"Liberty, {CALCULATORS[0]}) against ngspice, arrivals from u0/A: generated by olra "
        f"path")), "stage report")
    return write_atomic(report / REPORT, csv_text(rows, (
        f"Buffered {LAYER} path, four {length:g} um nets, corner {corner}: OpenSTA against "
        f"ngspice ({v} cells, 100-segment nets), path delay from u0/A to u4/A; the judged rows "
        f"are signoff's path_met2: generated by olra path")), "path report")


def read_report(build: Path) -> list[dict]:
    return read_rows(Path(build) / "report" / REPORT, "olra path")


def figure(build: Path) -> float:
    """path_met2: the worst |error| over both edges of the judged rows."""
    rows = [r for r in read_report(build) if r.get("judged") == "yes"]
    path = Path(build) / "report" / REPORT
    errors = {}
    for r in rows:
        try:
            e = float(r["error_pct"])
        except (KeyError, TypeError, ValueError):
            raise OlraError(f"{path}: judged {r.get('edge')} row has no error") from None
        if not math.isfinite(e) or r["edge"] in errors:
            raise OlraError(f"{path}: judged {r['edge']} row is {r['error_pct']} or twice")
        errors[r["edge"]] = e
    missing = [e for e in EDGES if e not in errors]
    if missing:
        raise OlraError(f"{path}: no judged row of input {', '.join(missing)}")
    wanted = os.environ.get("SIGNOFF_CORNER")
    corners = {r.get("corner") for r in rows}
    if wanted is not None and corners != {wanted}:
        raise OlraError(f"SIGNOFF_CORNER is {wanted}; the path ran at {sorted(corners)}")
    return max(abs(e) for e in errors.values())
