"""Per-layer r and c from the extracted routes, beside the kit's own values."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from . import metrics, routes
from .route_extract import read_route
from ..core import kit
from ..core.errors import OlraError
from ..core.files import csv_text, read_csv, row_number, write_atomic

LONG_UM = 2000          # routes this long and longer are judged on their own against the kit
REPORT = "layers.csv"
ROUTE_REPORT = "routes.csv"


@dataclass(frozen=True)
class Measured:
    route: routes.Route
    r_ohm: float
    c_ff: float


def fit_line(lengths: list[float], values: list[float], what: str) -> tuple[float, float]:
    """Least-squares slope and intercept of values against lengths."""
    if len(lengths) != len(values):
        raise OlraError(f"{what}: {len(lengths)} lengths and {len(values)} values")
    if len(set(lengths)) < 2:
        raise OlraError(f"{what}: a fit needs at least two lengths, got {sorted(set(lengths))}")
    n = len(lengths)
    mean_x, mean_y = sum(lengths) / n, sum(values) / n
    sxx = sum((x - mean_x) ** 2 for x in lengths)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(lengths, values))
    slope = sxy / sxx
    return slope, mean_y - slope * mean_x


def error_pct(value: float, reference: float) -> float:
    if reference == 0 or not math.isfinite(reference):
        raise OlraError(f"no reference to compare {value} with ({reference})")
    return (value / reference - 1.0) * 100.0


def worst(errors: dict[str, float]) -> tuple[str, float]:
    """The entry of largest magnitude; on a tie, the first name in sorted order."""
    if not errors:
        raise OlraError("nothing to pick a worst error from")
    return max(sorted(errors.items()), key=lambda kv: abs(kv[1]))


def measure(build: Path, table: list[routes.Route]) -> list[Measured]:
    out = []
    for route in table:
        data = read_route(build, route)
        out.append(Measured(route, float(data["r_ohm"]), float(data["c_ff"])))
    return out


@dataclass(frozen=True)
class LayerFit:
    layer: str
    r_slope: float          # ohm/um
    r_intercept: float      # ohm
    c_slope: float          # fF/um
    c_intercept: float      # fF


def fit_layer(layer: str, measured: list[Measured]) -> LayerFit:
    fit = [m for m in measured if m.route.layer == layer and m.route.set == "A"]
    lengths = [float(m.route.length_um) for m in fit]
    r_slope, r_intercept = fit_line(lengths, [m.r_ohm for m in fit], f"layer {layer} R")
    c_slope, c_intercept = fit_line(lengths, [m.c_ff for m in fit], f"layer {layer} C")
    return LayerFit(layer, r_slope, r_intercept, c_slope, c_intercept)


def layer_row(fit: LayerFit, measured: list[Measured]) -> dict:
    """One layer's figures. layer_r_pct and layer_c_pct are the worst of the slope and of each
    route of LONG_UM and longer against the kit (techlef nom)."""
    layer = fit.layer
    tlef = kit.techlef_layer(layer)
    magic = kit.magic_layer(layer)
    r_kit, c_kit = tlef.r_per_um, tlef.c_per_um
    r_err = {"fit": error_pct(fit.r_slope, r_kit)}
    c_err = {"fit": error_pct(fit.c_slope, c_kit)}
    long = [m for m in measured if m.route.layer == layer and m.route.set in ("A", "B")
            and m.route.length_um >= LONG_UM]
    if not long:
        raise OlraError(f"layer {layer}: no route of {LONG_UM} um or longer")
    for m in long:
        r_err[m.route.name] = error_pct(m.r_ohm, r_kit * m.route.length_um)
        c_err[m.route.name] = error_pct(m.c_ff, c_kit * m.route.length_um)
    r_where, r_worst = worst(r_err)
    c_where, c_worst = worst(c_err)

    setrc_r, setrc_c = kit.setrc_layer(layer)
    empirical = metrics.empirical_capacitance_per_length(tlef.width, magic.thickness, magic.height)
    return {
        "layer": layer,
        "width_um": tlef.width,
        "r_fit_ohm_per_um": fit.r_slope,
        "r_intercept_ohm": fit.r_intercept,
        "c_fit_ff_per_um": fit.c_slope,
        "c_intercept_ff": fit.c_intercept,
        "r_kit_ohm_per_um": r_kit,
        "c_kit_ff_per_um": c_kit,
        "r_magic_ohm_per_um": magic.r_per_um(tlef.width),
        "c_magic_ff_per_um": magic.c_per_um(tlef.width),
        "r_setrc_ohm_per_um": setrc_r,
        "c_setrc_ff_per_um": setrc_c,
        "r_fit_error_pct": r_err["fit"],
        "c_fit_error_pct": c_err["fit"],
        "layer_r_pct": abs(r_worst),
        "layer_r_worst": r_where,
        "layer_c_pct": abs(c_worst),
        "layer_c_worst": c_where,
        "c_empirical_ff_per_um": empirical,
        "c_empirical_error_pct": error_pct(empirical, fit.c_slope),
        "c_empirical_claim_pct": metrics.EMPIRICAL_CAPACITANCE_ACCURACY * 100,
    }


def route_rows(measured: list[Measured]) -> list[dict]:
    rows = []
    for m in measured:
        tlef = kit.techlef_layer(m.route.layer)
        r_kit = tlef.r_per_um * m.route.length_um
        c_kit = tlef.c_per_um * m.route.length_um
        rows.append({"route": m.route.name, "layer": m.route.layer,
                     "length_um": m.route.length_um, "set": m.route.set,
                     "r_ohm": m.r_ohm, "c_ff": m.c_ff, "r_kit_ohm": r_kit, "c_kit_ff": c_kit,
                     "r_error_pct": error_pct(m.r_ohm, r_kit),
                     "c_error_pct": error_pct(m.c_ff, c_kit)})
    return rows


def write_layers(build: Path, cases: Path = routes.CASES, layers=kit.LAYERS) -> Path:
    table = [r for r in routes.read_table(cases) if r.layer in layers]
    measured = measure(build, table)
    fits = {layer: fit_layer(layer, measured) for layer in layers}
    rows = [layer_row(fits[layer], measured) for layer in layers]
    report = Path(build) / "report"
    write_atomic(report / ROUTE_REPORT,
                 csv_text(route_rows(measured), "Route R and C against the kit: generated by "
                          "olra layers from build/extract/routes/"), "route report")
    return write_atomic(report / REPORT,
                        csv_text(rows, "Per-layer r and c: generated by olra layers from "
                                 "build/extract/routes/; kit = techlef nom"), "layer report")


def read_layers(build: Path) -> list[dict]:
    """build/report/layers.csv as written; missing, garbled or incomplete fails."""
    path = Path(build) / "report" / REPORT
    rows = read_csv(path, "olra layers")
    found = [r.get("layer") for r in rows]
    if sorted(found, key=str) != sorted(kit.LAYERS):
        raise OlraError(f"{path}: layers {found}, expected {', '.join(kit.LAYERS)}")
    for row in rows:
        for key in ("layer_r_pct", "layer_c_pct"):
            row_number(row, key, f"{path}: layer {row['layer']}")
    return rows
