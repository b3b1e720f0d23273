"""Drive distance report: one row a (variant, corner, cell, layer) from the chain sessions
(architecture section 4.7), build/report/drive.csv.

Beside L_d: the closed form L_rc and L_d / L_rc; the stage delay at L_d (the middle cell's input
50 % to the next cell's input 50 %, mean of rise and fall) and the wire's share of it; the net's
C at L_d (the wire's c x L_d and the next cell's pin capacitance, from OLRA's Liberty) over the
driver's max_capacitance, a row past it flagged. Then the crossover L_x, the split-even L_s at
the table's input slew, L_cap = max_capacitance / c and L_slew, with L_d, L_x and L_s each
flagged past L_cap or L_slew. A row is delivered where its cell and its slowest pin's arc are in
the pair's written Liberty (olra/delivered.toml).
"""
from __future__ import annotations

from pathlib import Path

from . import intrinsic
from .results import load
from ..cells import liberty_model, tables
from ..core import kit
from ..core.errors import OlraError
from ..core.files import csv_text, write_atomic

REPORT = "drive.csv"


def _pin_and_limit(build: Path, variant: str, corner: str, cell: str, pin: str,
                   output: str) -> tuple[float, float, str]:
    """The pin's capacitance and the output's max_capacitance (pF): from the pair's written
    Liberty where it holds the cell, else from the characterisation as the writer takes them."""
    path = intrinsic.lib_path(build, variant, corner)
    if path.is_file():
        lib = liberty_model.read_library(path)
        for c in lib.cells:
            if c.name == kit.full_name(cell):
                pins = {p.name: p.capacitance for p in c.input_pins}
                return (pins[pin], liberty_model.output_pin(c, output).max_capacitance, "liberty")
    data = tables.load_char(variant, corner, cell, build)
    cap = tables.pin_capacitance(data, pin).capacitance
    limit = max(arc["index_2"][-1] for arc in data["arcs"] if arc["output"] == output)
    return cap, limit, "characterisation"


def capacitance(c_ff_per_um: float, l_d_um: float, pin_pf: float, limit_pf: float) -> dict:
    """The net's C at L_d (pF): the wire's c x L_d and the next cell's pin, over the driver's
    max_capacitance; past it is flagged."""
    c_wire = c_ff_per_um * l_d_um * 1e-3
    c_net = c_wire + pin_pf
    return {"c_wire_pf": c_wire, "c_net_pf": c_net, "max_capacitance_pf": limit_pf,
            "c_over_max_capacitance": c_net / limit_pf,
            "past_max_capacitance": "yes" if c_net > limit_pf else "no"}


def past(length_um: float, l_cap_um: float, l_slew_um: float) -> str:
    """Which of L_cap and L_slew a length lies past."""
    over = [name for name, limit in (("L_cap", l_cap_um), ("L_slew", l_slew_um))
            if length_um > limit]
    return " and ".join(over) or "no"


def lengths(d: dict, limit_pf: float) -> dict:
    """L_x, L_slew, L_cap and L_s beside L_d, each of L_d, L_x and L_s flagged past L_cap or
    L_slew."""
    for key in ("l_x_um", "l_slew_um", "l_s_um", "l_s_edge", "l_s_by_edge_um", "l_s_bracket_um",
                "at_l_x",
                "stage_delay_at_l_s_s", "stage_delay_at_half_l_s_s", "l_s_input_slew_s"):
        if key not in d:
            raise OlraError(f"chain result has no {key} (a result from before L_x and L_s: "
                            f"run olra drive)")
    l_cap = limit_pf * 1e3 / d["c_ff_per_um"]
    at_x = d["at_l_x"]
    return {
        "l_x_um": d["l_x_um"], "l_x_below_l_d": "yes" if d["l_x_um"] < d["l_d_um"] else "no",
        "t_w_at_l_x_ps": 0.5 * (at_x["wire_rise_s"] + at_x["wire_fall_s"]) * 1e12,
        "gate_delay_at_l_x_ps": 0.5 * (at_x["delay_rise_s"] + at_x["delay_fall_s"]) * 1e12,
        "l_s_um": d["l_s_um"], "l_s_edge": d["l_s_edge"],
        "l_s_rise_um": d["l_s_by_edge_um"]["rise"], "l_s_fall_um": d["l_s_by_edge_um"]["fall"],
        "l_s_bracket_pct": (d["l_s_bracket_um"][1] - d["l_s_bracket_um"][0]) / d["l_s_um"] * 100,
        "l_s_input_slew_ps": d["l_s_input_slew_s"] * 1e12,
        "stage_delay_at_l_s_ps": d["stage_delay_at_l_s_s"] * 1e12,
        "stage_delay_at_half_l_s_ps": d["stage_delay_at_half_l_s_s"] * 1e12,
        "l_cap_um": l_cap, "l_slew_um": d["l_slew_um"],
        "l_d_past": past(d["l_d_um"], l_cap, d["l_slew_um"]),
        "l_x_past": past(d["l_x_um"], l_cap, d["l_slew_um"]),
        "l_s_past": past(d["l_s_um"], l_cap, d["l_slew_um"])}


def rows(build: Path, results: list[tuple[str, str, str]], layers=None) -> list[dict]:
    """The drive rows of the (variant, corner, cell) chain results given, each on every layer
    asked for (default: the layers each result holds); a result without that layer fails."""
    out = []
    for variant, corner, cell in results:
        data = load(build, variant, corner, cell)
        layers_here = layers or [layer for layer in kit.LAYERS if layer in data["layers"]]
        missing = [layer for layer in layers_here if layer not in data["layers"]]
        if missing:
            raise OlraError(f"chain result of {cell} {variant} {corner} has no "
                            f"{', '.join(missing)} (run olra drive --layer {missing[0]})")
        pin = data["slowest_pin"]
        cap, limit, source = _pin_and_limit(build, variant, corner, cell, pin, data["output"])
        status = intrinsic.status(variant, corner, cell, pin, data["output"])
        for layer in layers_here:
            d = data["layers"][layer]
            at = d["at_l_d"]
            gate = 0.5 * (at["delay_rise_s"] + at["delay_fall_s"])
            wire = 0.5 * (at["wire_rise_s"] + at["wire_fall_s"])
            out.append({
                "variant": variant, "corner": corner, "cell": kit.short_name(cell),
                "layer": layer, "pin": pin, "t_int_ps": data["t_int_s"] * 1e12,
                "r_ohm_per_um": d["r_ohm_per_um"], "c_ff_per_um": d["c_ff_per_um"],
                "l_rc_um": d["l_rc_um"], "l_d_um": d["l_d_um"],
                "l_d_over_l_rc": d["l_d_um"] / d["l_rc_um"], "iterations": d["iterations"],
                "evaluations": len(d["evaluations"]) + 1,
                "t_w_at_l_d_ps": wire * 1e12, "gate_delay_ps": gate * 1e12,
                "stage_delay_ps": (gate + wire) * 1e12, "wire_share": wire / (gate + wire),
                **capacitance(d["c_ff_per_um"], d["l_d_um"], cap, limit),
                **lengths(d, limit), "limits_from": source, "delivered": status})
    return out


HEADLINE = "split_even.csv"


def headline(rows: list[dict]) -> list[dict]:
    """The delivered rows whose L_s lies within L_cap and L_slew, the split-even table a flow
    can build."""
    return [{k: r[k] for k in ("variant", "corner", "cell", "layer", "l_d_um", "l_s_um",
                               "l_s_edge", "l_s_input_slew_ps", "l_cap_um", "l_slew_um")}
            for r in rows if r["delivered"] == "yes" and r["l_s_past"] == "no"]


def with_layers(build: Path) -> list[tuple[str, str, str]]:
    """The chain results on disk that hold a bisection."""
    return [r for r in intrinsic.on_disk(build) if load(build, *r)["layers"]]


def write_report(build: Path) -> Path | None:
    """build/report/drive.csv from every chain result on disk that holds a bisection; with none,
    no report (an older one is removed)."""
    path = Path(build) / "report" / REPORT
    results = with_layers(build)
    if not results:
        path.unlink(missing_ok=True)
        return None
    header = ("Drive distance L_d (t_w = t_int), crossover L_x (t_w = gate delay), split-even L_s "
              "(delay(L) = 2 delay(L/2)) and L_slew by bisection in the chain session, with L_rc "
              "= sqrt(t_int / (r c)) and L_cap = max_capacitance / c: generated by olra drive "
              "from build/chain/")
    found = rows(build, results)
    table = headline(found)
    split = Path(build) / "report" / HEADLINE
    if table:
        write_atomic(split, csv_text(table, "Split-even L_s of the delivered rows within L_cap and "
                                     "L_slew: generated by olra drive from drive.csv"),
                     "split-even table")
    else:
        split.unlink(missing_ok=True)
    return write_atomic(path, csv_text(found, header), "drive report")
