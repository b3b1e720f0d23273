"""Wire-model check: each reduced model against the 100-segment wire in a driver, wire, receiver
stage, at lengths no fit has read.

The stage is a driver cell (extracted, rc) fed by the library ramp, the wire, and an inv_1
receiver loaded by an inv_1. The reference wire is the route's own extraction spread over 100
equal segments; the models are those olra reduce wrote from the fitted per-um r and c. One ngspice
session a (driver, layer) runs every length, with every model beside the reference in the same
transient. Figures are the stage delay (driver input 50 % to receiver input 50 %) and the
receiver-input slew, and their errors (model - reference) / reference.
"""
from __future__ import annotations

import json
import math
import os
from pathlib import Path

from . import reduce, scope
from .layers import read_layers
from .stage import DRIVERS, INPUT_SLEW, VARIANT, check_points, netlist, run_stage, study_points
from ..core import jobs as job_list, kit
from ..core.corner import Corner
from ..core.errors import OlraError
from ..core.files import csv_text, read_csv, write_atomic

# figure prefix and error column of each judged kind
KINDS = (("wires", "delay_error_pct"), ("slew", "slew_error_pct"))
REPORT = "wires.csv"
FIGURES = "wires_figures.csv"
# seconds a session took in run CI-23, which order the pool heaviest first
SESSION_SECONDS = {"inv_1": 27.0, "buf_8": 104.0, "step-delay": 50.0}


# the check's points


def _job_file(build: Path, kind: str, driver: str, layer: str) -> Path:
    return Path(build) / kind / driver / f"{layer}.json"


def stage_job(kind: str, driver: str, layer: str, corner: Corner, build: Path, run_dir: Path,
              fit: tuple[float, float] | None = None) -> Path:
    out = _job_file(build, kind, driver, layer)
    out.unlink(missing_ok=True)
    if kind == "wires":
        points = check_points(build, layer)
    else:
        points = study_points(*fit, layer)
    rows = run_stage(driver, layer, corner, points, build, run_dir)
    record = {"driver": driver, "layer": layer, "corner": corner.name, "variant": VARIANT,
              "input_slew_s": INPUT_SLEW, "points": rows}
    return write_atomic(out, json.dumps(record, indent=1) + "\n", f"{kind} of {driver} {layer}")


def jobs(kind: str, build: Path, corner: Corner, layers=kit.LAYERS,
         drivers=DRIVERS) -> list:
    fits = {row["layer"]: (float(row["r_fit_ohm_per_um"]), float(row["c_fit_ff_per_um"]))
            for row in read_layers(build)}
    todo = []
    for driver in drivers:
        netlist(driver, build)
        for layer in dict.fromkeys(layers):
            name = f"{kind}-{corner.name}-{driver}-{layer}"
            todo.append(job_list.Job(name, stage_job,
                                     (kind, driver, layer, corner, build,
                                      Path(build) / "run" / name, fits[layer]),
                                     weight=SESSION_SECONDS.get(driver, 0.0)))
    return todo


# figures

def error_pct(model: float, reference: float) -> float:
    if not (math.isfinite(reference) and reference > 0) or not math.isfinite(model):
        raise OlraError(f"no error of {model} against reference {reference}")
    return (model / reference - 1.0) * 100.0


def read_job(build: Path, kind: str, driver: str, layer: str) -> dict:
    path = _job_file(build, kind, driver, layer)
    try:
        data = json.loads(path.read_text())
        if data["driver"] != driver or data["layer"] != layer or not data["points"]:
            raise KeyError("driver, layer or points")
    except OSError as exc:
        raise OlraError(f"cannot read {path}: {exc} (run olra wires)") from None
    except (ValueError, KeyError, TypeError) as exc:
        raise OlraError(f"{path}: garbled ({exc})") from None
    return data


def error_rows(build: Path, kind: str = "wires", layers=kit.LAYERS, drivers=DRIVERS) -> list[dict]:
    rows = []
    for driver in drivers:
        for layer in layers:
            data = read_job(build, kind, driver, layer)
            for p in data["points"]:
                ref = p["stages"]["ref"]
                for model in reduce.MODELS:
                    got = p["stages"][model]
                    for edge in ("rise", "fall"):
                        rows.append({
                            "driver": driver, "layer": layer, "length_um": p["length_um"],
                            "set": p["set"], "model": model, "edge": edge,
                            "ref_delay_ps": ref[f"delay_{edge}"] * 1e12,
                            "model_delay_ps": got[f"delay_{edge}"] * 1e12,
                            "delay_error_pct": error_pct(got[f"delay_{edge}"],
                                                         ref[f"delay_{edge}"]),
                            "ref_slew_ps": ref[f"slew_{edge}"] * 1e12,
                            "model_slew_ps": got[f"slew_{edge}"] * 1e12,
                            "slew_error_pct": error_pct(got[f"slew_{edge}"], ref[f"slew_{edge}"]),
                            "corner": data["corner"]})
    return rows


def worst(rows: list[dict], key: str) -> dict:
    """The row of largest |key|; on a tie the first in (driver, length, edge) order."""
    if not rows:
        raise OlraError(f"no row to pick the worst {key} from")
    ordered = sorted(rows, key=lambda r: (r["driver"], r["length_um"], r["edge"]))
    return max(ordered, key=lambda r: abs(r[key]))


def judged(pair: scope.Pair, length_um: float) -> bool:
    return pair.allows(length_um)


def figures(rows: list[dict], pairs: list[scope.Pair]) -> list[dict]:
    """Two figures a scope pair (stage delay, receiver-input slew), each the worst |error| over
    drivers, edges and judged lengths; and, for pi1 and elmore, both errors just past the
    greatest length."""
    out = []
    for pair in pairs:
        mine = [r for r in rows if r["model"] == pair.model and r["layer"] == pair.layer]
        inside = [r for r in mine if judged(pair, r["length_um"])]
        if pair.greatest_um is not None \
                and not any(r["length_um"] == pair.greatest_um for r in inside):
            raise OlraError(f"{pair.model} {pair.layer}: no run at its greatest length "
                            f"{pair.greatest_um:g} um")
        for prefix, key in KINDS:
            out.append(_figure(f"{prefix}_{pair.model}_{pair.layer}", worst(inside, key), key,
                               "yes"))
        if pair.past_um is not None:
            past = [r for r in mine if r["length_um"] == pair.past_um]
            if not past:
                raise OlraError(f"{pair.model} {pair.layer}: no run at {pair.past_um:g} um, 10 % "
                                f"past its greatest length")
            for prefix, key in KINDS:
                name = f"past_{pair.model}_{pair.layer}" if prefix == "wires" \
                    else f"past_slew_{pair.model}_{pair.layer}"
                out.append(_figure(name, worst(past, key), key, "no"))
    return out


def _figure(name: str, row: dict, key: str, judged: str) -> dict:
    return {"figure": name, "value": abs(row[key]), "signed": row[key], "driver": row["driver"],
            "length_um": row["length_um"], "edge": row["edge"], "judged": judged}


def check_rising(rows: list[dict], sets=("B",)) -> None:
    """Delay rises with length on every series (driver, layer, model, edge) over the given sets,
    for the reference and for each model."""
    series: dict[tuple, list[tuple[float, float]]] = {}
    for r in rows:
        if r["set"] not in sets:
            continue
        series.setdefault((r["driver"], r["layer"], "ref", r["edge"]), []).append(
            (r["length_um"], r["ref_delay_ps"]))
        series.setdefault((r["driver"], r["layer"], r["model"], r["edge"]), []).append(
            (r["length_um"], r["model_delay_ps"]))
    if not series:
        raise OlraError("no delay series to check")
    bad = []
    for key, points in sorted(series.items()):
        points = sorted(set(points))
        lengths = [p[0] for p in points]
        if len(set(lengths)) != len(lengths):
            raise OlraError(f"series {key}: two delays at one length")
        for (l1, d1), (l2, d2) in zip(points, points[1:]):
            if not d2 > d1:
                bad.append(f"{'/'.join(key)}: {d1:.4g} ps at {l1:g} um, {d2:.4g} ps at {l2:g} um")
    if bad:
        raise OlraError("delay does not rise with length: " + "; ".join(bad))


def clear_report(build: Path) -> None:
    """Remove the report and its figures, so that a failed run leaves none to judge."""
    for name in (REPORT, FIGURES):
        (Path(build) / "report" / name).unlink(missing_ok=True)


def write_report(build: Path, scope_list: Path = scope.LIST, layers=kit.LAYERS) -> Path:
    """The report and figures of the layers given, from their sessions. A layer left out has no
    figure, so signoff fails its rows: a report never mixes sessions of two runs."""
    rows = error_rows(build, layers=layers)
    check_rising(rows)
    report = Path(build) / "report"
    held = ", ".join(layers)
    header = f"Reduced models against the 100-segment wire on {held}: generated by olra wires"
    write_atomic(report / REPORT, csv_text(rows, header), "wire report")
    header = (f"Wire-check figures on {held} (|error| %, worst over drivers, edges and judged "
              f"lengths): generated by olra wires from {REPORT}")
    pairs = [p for p in scope.pairs(scope_list) if p.layer in layers]
    return write_atomic(report / FIGURES, csv_text(figures(rows, pairs), header), "wire figures")


def read_figures(build: Path) -> list[dict]:
    path = Path(build) / "report" / FIGURES
    rows = read_csv(path, "olra wires")
    if not rows:
        raise OlraError(f"{path}: no figure")
    for row in rows:
        try:
            row["value"] = float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise OlraError(f"{path}: figure {row.get('figure')} has no number") from None
        if not math.isfinite(row["value"]):
            raise OlraError(f"{path}: figure {row['figure']} is {row['value']}")
    return rows


# step-delay invariant


def corner_of_report(build: Path) -> str:
    rows = error_rows(build)
    corners = {r["corner"] for r in rows}
    if len(corners) != 1:
        raise OlraError(f"wire report spans corners {sorted(corners)}")
    return corners.pop()


def signoff_corner(build: Path) -> None:
    """A bench run at a corner the wire check did not simulate fails."""
    wanted = os.environ.get("SIGNOFF_CORNER")
    if wanted is None:
        return
    have = corner_of_report(build)
    if wanted != have:
        raise OlraError(f"SIGNOFF_CORNER is {wanted}; the wire check ran at {have}")
