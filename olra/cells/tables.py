"""Raw measurements (build/char/...json) to Liberty groups, and the library file.

Per grid point the slowest side state sets cell_rise (and its rise_transition and rise_power),
and likewise for the fall: `default_arc_mode : worst_edges` meaning. Internal power is the supply
energy of the edge's window less leakage over it; the load's C x V^2 is subtracted only on the
edge where VPWR charges the load, the output rise (design review O4), as vdd times the charge
measured into the load over that window.
"""
from __future__ import annotations

import json
from pathlib import Path

from . import characterise, delivered, functions, liberty_model, liberty_writer, nldm
from ..core import kit, liberty_header
from ..core.corner import Corner
from ..core.errors import OlraError

J_TO_PJ = 1e12
F_TO_PF = 1e12
S_TO_NS = 1e9
W_TO_NW = 1e9
# A timing capacitance is the charge up to the delay threshold plus this share of the charge
# the pin takes after it (both over their swing). The threshold charge alone times a ramp-fed
# driver right but leaves out the slow second half of every real edge, which the next stage
# feels; the whole charge overloads the driver. 0.44 is the share at which the fan-out path's
# and the fan-out chain's worst errors are least, over rc, c and plain (run CAP-1 of
# reports/summary.md); the FO4 chain and the buffered met2 path were held out of that choice.
LATE_SHARE = 0.44
# Signoff holds every written pin capacitance within a factor of 1.35 of the charge over the
# whole swing, which it measures at its own slew and load. No timing capacitance goes below
# that charge over 1.34, so that signoff's own measurement (within 0.1 % of the grid's mean in
# run FAN-3) cannot carry it past the factor.
CAPACITANCE_FLOOR = 1.34


def load_char(variant: str, corner: str, cell: str, build: Path) -> dict:
    path = characterise.result_path(build, variant, corner, cell)
    if not path.is_file():
        raise OlraError(f"no characterisation {path}: run `olra characterise` first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise OlraError(f"{path}: not JSON ({exc})") from None
    for key in ("cell", "vdd", "arcs", "leakage", "inputs", "outputs", "thresholds"):
        if key not in data:
            raise OlraError(f"{path}: no '{key}'")
    return data


def edges(point: dict, sense: str) -> dict[str, tuple[float, float, float, float]]:
    """Output rise and fall of one state at one point: (delay s, measured slew s, VPWR charge C,
    load charge C)."""
    first = (point["d1"], point["t1"], point["e1"], point["l1"])
    second = (point["d2"], point["t2"], point["e2"], point["l2"])
    if sense == "positive_unate":
        return {"rise": first, "fall": second}
    if sense == "negative_unate":
        return {"rise": second, "fall": first}
    raise OlraError(f"a state's sense is positive_unate or negative_unate, not '{sense}'")


def slowest(candidates: list[tuple[float, ...]]) -> int:
    """Index of the candidate with the greatest delay (first element); ties keep the first."""
    if not candidates:
        raise OlraError("no side state to choose from")
    best = 0
    for k, cand in enumerate(candidates):
        if cand[0] > candidates[best][0]:
            best = k
    return best


def leak_power(data: dict, state: dict[str, int]) -> float:
    """Leakage power (W) of one whole input state, from the session's operating points."""
    for entry in data["leakage"]:
        if entry["state"] == state:
            return data["vdd"] * entry["ileak"]
    raise OlraError(f"{data['cell']}: no leakage for state {functions.when_of(state)}")


KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
         "fall_power")


def point_values(data: dict, arc: dict, points: list[dict],
                 where: str = "") -> dict[str, float]:
    """The written arc at one (slew, load): the slowest state's delay, transition and energy.

    points[s] is state s's measurement at that point (ns, pF and pJ out)."""
    vdd = data["vdd"]
    derate = data["thresholds"]["derate"]
    if len(points) != len(arc["states"]):
        raise OlraError(f"{data['cell']} {arc['pin']}{where}: {len(points)} measurements for "
                        f"{len(arc['states'])} states")
    per_state = []
    for st, point in zip(arc["states"], points):
        if point is None:
            raise OlraError(f"{data['cell']} {arc['pin']}: point{where} not measured")
        low = leak_power(data, {**st["side"], arc["pin"]: 0})
        high = leak_power(data, {**st["side"], arc["pin"]: 1})
        window = point["ramp"] + point["win"]
        per_state.append((edges(point, st["sense"]), 0.5 * (low + high) * window))
    out = {}
    for edge in ("rise", "fall"):
        k = slowest([e[edge] for e, _ in per_state])
        delay, slew, charge, load_charge = per_state[k][0][edge]
        energy = -vdd * charge - per_state[k][1]
        if edge == "rise":
            # The load's C x V^2, as the charge measured into it on the same time points, so
            # that the integration error of a large load cancels.
            energy -= vdd * load_charge
        out[f"cell_{edge}"] = delay * S_TO_NS
        out[f"{edge}_transition"] = slew / derate * S_TO_NS
        out[f"{edge}_power"] = energy * J_TO_PJ
    return out


def arc_tables(data: dict, arc: dict) -> tuple[liberty_model.Timing, liberty_model.InternalPower]:
    """The written arc: per point, the slowest state's delay, transition and energy."""
    i1, i2 = arc["index_1"], arc["index_2"]
    out = {k: [[0.0] * len(i2) for _ in i1] for k in KINDS}
    for i in range(len(i1)):
        for j in range(len(i2)):
            values = point_values(data, arc, [arc["points"][s][i][j]
                                              for s in range(len(arc["states"]))], f" ({i},{j})")
            for k in KINDS:
                out[k][i][j] = values[k]
    table = lambda k: nldm.Table(tuple(i1), tuple(i2), tuple(tuple(r) for r in out[k]))
    timing = liberty_model.Timing(arc["pin"], arc["timing_sense"], table("cell_rise"),
                            table("cell_fall"), table("rise_transition"),
                            table("fall_transition"))
    power = liberty_model.InternalPower(arc["pin"], table("rise_power"), table("fall_power"))
    return timing, power


def state_delays(data: dict, arc: dict, s: int) -> dict[str, nldm.Table]:
    """Side state s's own cell_rise and cell_fall (ns) on the arc's grid, as measured, before the
    writer takes the slowest state at each point."""
    if not 0 <= s < len(arc["states"]):
        raise OlraError(f"{data['cell']} {arc['pin']}: no side state {s}")
    sense = arc["states"][s]["sense"]
    i1, i2 = arc["index_1"], arc["index_2"]
    out = {}
    for edge in ("rise", "fall"):
        rows = []
        for i in range(len(i1)):
            row = []
            for j in range(len(i2)):
                point = arc["points"][s][i][j]
                if point is None:
                    raise OlraError(f"{data['cell']} {arc['pin']}: point ({i},{j}) of state {s} "
                                    f"not measured")
                row.append(edges(point, sense)[edge][0] * S_TO_NS)
            rows.append(tuple(row))
        out[f"cell_{edge}"] = nldm.Table(tuple(i1), tuple(i2), tuple(rows))
    return out


def pin_capacitance(data: dict, pin: str) -> liberty_model.InputPin:
    """The pin's capacitances (pF), each the mean over the arc's grid of its largest state.

    `capacitance` is the charge over the whole swing, the larger of rise and fall. A pin takes
    much of that charge after its own first stage switches, so `rise_capacitance` and
    `fall_capacitance` are the charge up to the output delay threshold of their edge, over the
    swing to it, plus LATE_SHARE of the rest: the whole swing's charge less that capacitance.
    Neither goes below `capacitance` over CAPACITANCE_FLOOR."""
    vdd = data["vdd"]
    th = data["thresholds"]
    to_rise, to_fall = vdd * th["output_rise"], vdd * (1 - th["output_fall"])
    rise, fall, swing_rise, swing_fall = [], [], [], []
    for arc in data["arcs"]:
        if arc["pin"] != pin:
            continue
        for s in range(len(arc["states"])):
            pts = [p for row in arc["points"][s] for p in row]
            if any("h1" not in p or "h2" not in p for p in pts):
                raise OlraError(f"{data['cell']} pin {pin}: a point has no charge to the delay "
                                f"threshold (h1, h2); characterise again")
            swing_rise.append(sum(-p["q1"] for p in pts) / len(pts) / vdd * F_TO_PF)
            swing_fall.append(sum(p["q2"] for p in pts) / len(pts) / vdd * F_TO_PF)
            rise.append(sum(-p["h1"] for p in pts) / len(pts) / to_rise * F_TO_PF)
            fall.append(sum(p["h2"] for p in pts) / len(pts) / to_fall * F_TO_PF)
    if not rise:
        raise OlraError(f"{data['cell']}: no arc from pin {pin}, so no capacitance")
    whole = (max(swing_rise), max(swing_fall))
    r, f = max(rise), max(fall)
    if min(*whole, r, f) <= 0:
        raise OlraError(f"{data['cell']} pin {pin}: capacitance not positive (whole swing "
                        f"{whole[0]}, {whole[1]}; to the threshold {r}, {f} pF)")
    r += LATE_SHARE * (whole[0] - r)
    f += LATE_SHARE * (whole[1] - f)
    floor = max(whole) / CAPACITANCE_FLOOR
    return liberty_model.InputPin(pin, max(whole), max(r, floor), max(f, floor))


def cell_group(data: dict) -> liberty_model.Cell:
    """The cell's Liberty group. An arc whose committed grid misses at a midpoint (holds false in
    olra/grids.toml) is left out; it stands on signoff/pending by name, and olra/delivered.toml
    names it for a delivered pair (tests/test_delivered.py holds the two lists equal)."""
    full = data["cell"]
    variant, corner = data.get("variant"), data.get("corner")
    named = set()
    if delivered.is_delivered(variant, corner):
        named = {(pin, out) for cell, pin, out in delivered.left_out_arcs(variant, corner)
                 if cell == kit.short_name(full)}
        unknown = named - {(arc["pin"], arc["output"]) for arc in data["arcs"]}
        if unknown:
            raise OlraError(f"olra/delivered.toml names arcs {sorted(unknown)} that {full} "
                            f"does not have")
    written = [arc for arc in data["arcs"]
               if arc.get("holds", True) and (arc["pin"], arc["output"]) not in named]
    arcs = [arc_tables(data, arc) for arc in written]
    outputs = []
    for out in data["outputs"]:
        mine = [(t, p) for (t, p), arc in zip(arcs, written) if arc["output"] == out]
        if not mine:
            raise OlraError(f"{full}: every arc to {out} is left out; leave the cell out instead")
        function = next(arc["function"] for arc in data["arcs"] if arc["output"] == out)
        max_cap = max(arc["index_2"][-1] for arc in data["arcs"] if arc["output"] == out)
        outputs.append(liberty_model.OutputPin(out, function, max_cap, tuple(t for t, _ in mine),
                                         tuple(p for _, p in mine)))
    leakage = tuple(liberty_model.Leakage(e["when"], data["vdd"] * e["ileak"] * W_TO_NW)
                    for e in data["leakage"])
    if len(leakage) != 2 ** len(data["inputs"]):
        raise OlraError(f"{full}: {len(leakage)} leakage states, {2 ** len(data['inputs'])} "
                        "input states")
    mean = sum(x.value for x in leakage) / len(leakage)
    return liberty_model.Cell(full, kit.cell_area(full), tuple(pin_capacitance(data, p)
                        for p in data["inputs"]), tuple(outputs), leakage, mean)


def library(variant: str, corner: Corner, cells: list[str], build: Path) -> liberty_model.Library:
    header = liberty_header.corner_header(corner.header, corner)
    groups = tuple(cell_group(load_char(variant, corner.name, cell, build)) for cell in cells)
    name = f"olra_{variant}_{liberty_header.conditions_name(corner)}"
    comment = (f"OLRA {variant} netlists at {corner}: every table from OLRA's own ngspice runs "
               f"(models {corner.section}, {corner.vdd} V, {corner.temp} degC)")
    return liberty_model.Library(name, header, groups, comment)


def write_liberty(variant: str, corner: Corner, cells: list[str], build: Path,
                  generator: str) -> list[Path]:
    """build/lib/<variant>/olra_<corner>.lib with the delivered cells of a delivered pair;
    build/lib/<variant>/left_out/olra_<corner>.lib with the cells left out (for study only)."""
    shorts = [kit.short_name(c) for c in cells]
    if delivered.is_delivered(variant, corner.name):
        out = set(delivered.left_out(variant, corner.name))
        unknown = out - set(kit.CELLS)
        if unknown:
            raise OlraError(f"olra/delivered.toml: unknown cells left out: {sorted(unknown)}")
    else:
        out = set(shorts)
    written = []
    for folder, group in ((build / "lib" / variant, [c for c in shorts if c not in out]),
                          (build / "lib" / variant / "left_out", [c for c in shorts if c in out])):
        target = folder / f"olra_{corner.name}.lib"
        if target.exists():
            target.unlink()
        if not group:
            continue
        folder.mkdir(parents=True, exist_ok=True)
        for cell in group:
            source = load_char(variant, corner.name, cell, build).get("grids")
            if source != "olra/grids.toml":
                raise OlraError(f"{cell} {variant} {corner}: characterised on {source} grids, "
                                "not the committed ones of olra/grids.toml")
        lib = library(variant, corner, group, build)
        written.append(liberty_writer.write_library(lib, target, f"olra {generator}"))
    return written
