"""t_int against OLRA's own Liberty and the kit's (architecture sections 4.7 and 5).

Each side state's t_int(cell, pin, edge) of a chain session (olra/chain/session.py) is set beside
cell_rise or cell_fall of the same pin, interpolated at the input slew and load that the middle
cell saw:
  - OLRA's Liberty of the same variant and corner (build/lib/<variant>/olra_<corner>.lib; for a
    cell left out of it, the tables its characterisation would have written);
  - the state's own characterised table (build/char/), before the writer takes the slowest
    state at each point, and which state is slowest there;
  - the kit's Liberty of the corner, the timing group of the state's sense.
Beside t_int stands t_ramp, the same loaded middle cell driven by a straight ramp of the slew it
saw, so that each error splits into the table's own error at that point and the input edge's
share, both against t_int: (library - t_int) / t_int = (library - t_ramp) / t_int +
(t_ramp - t_int) / t_int.
The measured 20 % to 80 % time becomes a table slew by each library's own thresholds and
slew_derate_from_library, read from its header; a library whose thresholds differ from those
the chain measured at fails. Error = (library - t_int) / t_int.

The gated row of each pin and edge is the side state slowest in the chain. The judged figures of
a delivered pair (olra/delivered.toml) are intrinsic_self, the largest |error| of the gated rows
against OLRA's Liberty over every delivered cell, pin and edge, and intrinsic_kit, the
median |error| against the kit over the two edges of each delivered cell's slowest pin. A cell
or arc that the list leaves out is measured and reported, and kept out of both figures.
"""
from __future__ import annotations

import math
import os
import statistics
from pathlib import Path

from . import deck, results
from ..cells import delivered, functions, liberty_model, nldm, tables
from ..cells.extract import netlist_path
from ..core import kit, liberty_header
from ..core.corner import Corner, resolve
from ..core.errors import OlraError
from ..core.files import csv_text, write_atomic
from ..core.measure import Thresholds

REPORT = "intrinsic.csv"


def lib_path(build: Path, variant: str, corner: str, left_out: bool = False) -> Path:
    folder = Path(build) / "lib" / variant / ("left_out" if left_out else "")
    return folder / f"olra_{corner}.lib"


def _library(path: Path) -> liberty_model.Library:
    if not path.is_file():
        raise OlraError(f"no Liberty {path}: run olra liberty")
    lib = liberty_model.read_library(path)
    liberty_header.require_olra_units(lib.header, str(path))
    return lib


def _cell(lib: liberty_model.Library, cell: str, path: Path) -> liberty_model.Cell:
    for c in lib.cells:
        if c.name == kit.full_name(cell):
            return c
    raise OlraError(f"{path} has no cell {kit.full_name(cell)}")


def check_thresholds(header: liberty_header.Header, measured: dict, where: str) -> Thresholds:
    """The library's thresholds, which must be those the chain measured at."""
    th = Thresholds.from_header(header)
    mine = {k: v for k, v in th.__dict__.items() if k != "derate"}
    theirs = {k: v for k, v in measured.items() if k != "derate"}
    if mine != theirs:
        raise OlraError(f"{where}: thresholds {mine} differ from the chain's {theirs}")
    return th


def kit_timing(kcell: liberty_model.Cell, output: str, pin: str, sense: str, kind: str) -> nldm.Table:
    """The kit's table of the pin for the chain's sense; of two such groups, the slower entry."""
    found = [t for t in liberty_model.arc_timings(kcell, output, pin) if t.timing_sense == sense]
    if not found:
        raise OlraError(f"kit {kcell.name} {pin}->{output}: no {sense} timing group")
    first = getattr(found[0], kind)
    rows = tuple(tuple(max(getattr(t, kind).values[i][j] for t in found)
                       for j in range(len(first.index_2))) for i in range(len(first.index_1)))
    return nldm.Table(first.index_1, first.index_2, rows, first.origin)


def error_pct(value: float, reference: float) -> float:
    if not (math.isfinite(reference) and reference > 0 and math.isfinite(value)):
        raise OlraError(f"no error of {value} against {reference}")
    return (value / reference - 1.0) * 100.0


def status(variant: str, corner: str, cell: str, pin: str, output: str) -> str:
    """'yes', or 'no: ' and why, from olra/delivered.toml."""
    if not delivered.is_delivered(variant, corner):
        return f"no: {variant}/{corner} is not a delivered pair"
    short = kit.short_name(cell)
    for check in delivered.CELL_KEYS:
        if short in delivered.left_out_for(variant, corner, check):
            return f"no: {short} is left out of the {variant} {corner} Liberty ({check})"
    for check in delivered.ARC_KEYS:
        arcs = [f"{p}->{o}" for c, p, o in delivered.left_out_arcs_for(variant, corner, check)
                if c == short]
        if arcs:
            return f"no: {short} is left out of the {variant} {corner} Liberty ({check}: " \
                   f"{', '.join(arcs)})"
    return "yes"


def _written_timing(build: Path, variant: str, corner: str, cell: str, output: str,
                    libs: dict) -> dict[str, liberty_model.Timing]:
    """The timing group of each pin in the pair's written Liberty, by related pin."""
    path = lib_path(build, variant, corner)
    if path not in libs:
        libs[path] = _library(path)
    ours = _cell(libs[path], cell, path)
    out = {}
    for t in liberty_model.output_pin(ours, output).timing:
        if t.related_pin in out:
            raise OlraError(f"{path}: two timing groups of {cell} {t.related_pin}->{output}")
        out[t.related_pin] = t
    return out


def parts(olra: float, t_ramp: float, t_int: float) -> dict[str, float]:
    """The gated error and its two parts, all against t_int so that they add up (%): the
    table's own error at the chain's point, (library - t_ramp) / t_int, and the input edge's
    share, (t_ramp - t_int) / t_int."""
    for name, value in (("library", olra), ("t_ramp", t_ramp), ("t_int", t_int)):
        if not math.isfinite(value) or (name != "library" and value <= 0):
            raise OlraError(f"no error parts: {name} is {value}")
    return {"self_error_pct": error_pct(olra, t_int),
            "table_error_pct": (olra - t_ramp) / t_int * 100.0,
            "edge_share_pct": (t_ramp - t_int) / t_int * 100.0}


PARTS_TOL = 0.01   # points


def parts_problem(row: dict) -> str | None:
    """A row whose two parts do not add up to its gated figure within PARTS_TOL."""
    total = float(row["table_error_pct"]) + float(row["edge_share_pct"])
    gated = float(row["self_error_pct"])
    if not abs(total - gated) <= PARTS_TOL:
        return (f"{row['cell']} {row['pin']} {row['edge']} ({row['when'] or 'no side'}): "
                f"{float(row['table_error_pct']):+.3f} % table and "
                f"{float(row['edge_share_pct']):+.3f} % edge make {total:+.3f} %, not the gated "
                f"{gated:+.3f} %")
    return None


def _char_states(char: dict, pin: str, states: list[dict], where: str) -> tuple[dict, list]:
    """The pin's arc in the characterisation and each side state's own delay tables, in the
    chain's state order, which must be the characterisation's."""
    arc = next((a for a in char["arcs"] if a["pin"] == pin), None)
    if arc is None:
        raise OlraError(f"{where}: the characterisation has no arc from {pin}")
    sides = [dict(st["side"]) for st in arc["states"]]
    if sides != [dict(st["side"]) for st in states]:
        raise OlraError(f"{where}: the chain's side states of {pin} are not the "
                        f"characterisation's ({sides})")
    return arc, [tables.state_delays(char, arc, k) for k in range(len(sides))]


def rows(build: Path, variant: str, corner: str, cells: list[str]) -> list[dict]:
    """Every (cell, pin, side state, edge) of the chain results, beside both libraries and the
    state's own characterisation. OLRA's value comes from the pair's written Liberty; for a cell
    or an arc that it leaves out, from the tables of the characterisation that the writer would
    have written (olra.cells.tables.arc_tables). The row of each pin and edge whose state is slowest
    in the chain is the gated one."""
    build = Path(build)
    libs: dict[Path, liberty_model.Library] = {}
    kit_corner = resolve(corner)
    klib = kit_corner.kit_lib
    out = []
    for cell in cells:
        data = results.load(build, variant, corner, cell)
        where = f"chain result of {cell} {variant} {corner}"
        output = data["output"]
        states = {p["pin"]: status(variant, corner, cell, p["pin"], output) for p in data["pins"]}
        th_kit = check_thresholds(kit_corner.header, data["thresholds"], str(klib))
        written: dict[str, liberty_model.Timing] = {}
        th_olra = th_kit
        if any(st == "yes" for st in states.values()):
            written = _written_timing(build, variant, corner, cell, output, libs)
            path = lib_path(build, variant, corner)
            th_olra = check_thresholds(libs[path].header, data["thresholds"], str(path))
        char = tables.load_char(variant, corner, cell, build)
        kcell = liberty_model.read_kit_cell(klib, kit.full_name(cell))
        for p in data["pins"]:
            arc, own = _char_states(char, p["pin"], p["states"], where)
            if states[p["pin"]] == "yes":
                if p["pin"] not in written:
                    raise OlraError(f"{lib_path(build, variant, corner)}: no timing group of "
                                    f"{cell} {p['pin']}->{output}")
                timing, source = written[p["pin"]], "liberty"
            else:
                timing, source = tables.arc_tables(char, arc)[0], "characterisation"
            pick = results.chosen(p)
            for edge in deck.EDGES:
                kind = f"cell_{edge}"
                for k, st in enumerate(p["states"]):
                    got = st[edge]
                    t_int, t_ramp = got["t_int_s"] * 1e9, got["t_ramp_s"] * 1e9
                    slew = th_olra.table_slew(got["input_slew_s"]) * 1e9
                    load = got["load_pf"]
                    value = nldm.interpolate(getattr(timing, kind), slew, load)
                    at_point = [nldm.interpolate(t[kind], slew, load) for t in own]
                    table_slow = tables.slowest([(x,) for x in at_point])
                    kvalue = nldm.interpolate(
                        kit_timing(kcell, output, p["pin"], st["sense"], kind),
                        th_kit.table_slew(got["input_slew_s"]) * 1e9, load)
                    gated = k == pick[edge]
                    out.append({
                        "variant": variant, "corner": corner, "cell": kit.short_name(cell),
                        "pin": p["pin"], "when": st["when"], "sense": st["sense"],
                        "edge": edge, "gated": "yes" if gated else "no",
                        "t_int_ps": t_int * 1e3, "t_ramp_ps": t_ramp * 1e3,
                        "input_slew_ns": slew, "load_pf": load,
                        "olra_ps": value * 1e3, "olra_from": source,
                        **parts(value, t_ramp, t_int),
                        "state_char_ps": at_point[k] * 1e3,
                        "state_error_pct": error_pct(at_point[k], t_int),
                        "table_slowest_when": functions.when_of(arc["states"][table_slow]["side"]),
                        "slowest_agrees": ("yes" if table_slow == k else "no") if gated else "",
                        "kit_ps": kvalue * 1e3, "kit_error_pct": error_pct(kvalue, t_int),
                        "slowest_pin": "yes" if p["pin"] == data["slowest_pin"] else "no",
                        "delivered": states[p["pin"]]})
    return out


def figures(found: list[dict]) -> dict[str, float]:
    """intrinsic_self, the largest |error| (%) over every delivered gated row, and
    intrinsic_kit, the median |error| (%) over the gated rows of the two edges of each delivered
    cell's slowest pin, whose t_int is the cell's."""
    mine = [r for r in found if r["delivered"] == "yes" and r["gated"] == "yes"]
    slow = [r for r in mine if r["slowest_pin"] == "yes"]
    if not slow:
        raise OlraError("no delivered intrinsic delay to judge")
    return {"intrinsic_self": max(abs(r["self_error_pct"]) for r in mine),
            "intrinsic_kit": statistics.median(abs(r["kit_error_pct"]) for r in slow)}


def write_report(build: Path, pairs: list[tuple[str, str, list[str]]]) -> Path:
    """build/report/intrinsic.csv: every measured row of the (variant, corner, cells) given."""
    every = []
    for variant, corner, cells in pairs:
        every += rows(build, variant, corner, cells)
    header = ("t_int and t_ramp (a straight ramp of the same slew into the same loaded middle "
              "cell) of every side state against OLRA's Liberty (self), the state's own "
              "characterisation (state) and the kit's (kit); error = (library - t_int) / t_int = "
              "table error (library - t_ramp) / t_int + edge share (t_ramp - t_int) / t_int; "
              "gated rows are the chain's slowest state of each pin and edge: generated by olra "
              "intrinsic from build/chain/")
    return write_atomic(Path(build) / "report" / REPORT, csv_text(every, header), "intrinsic report")


def summary(found: list[dict]) -> list[str]:
    """The judged figures of each delivered pair in the rows, and beside them the kit median over
    every gated row measured (study), one line a pair; then each pin and edge whose slowest state
    in the chain is not the characterisation's slowest at that point."""
    lines = []
    for variant, corner in sorted({(r["variant"], r["corner"]) for r in found}):
        pair = [r for r in found if (r["variant"], r["corner"]) == (variant, corner)]
        gated = [r for r in pair if r["gated"] == "yes"]
        every = statistics.median(abs(r["kit_error_pct"]) for r in gated)
        if not any(r["delivered"] == "yes" and r["slowest_pin"] == "yes" for r in gated):
            lines.append(f"{variant} {corner}: nothing delivered; kit median over all "
                         f"{len(gated)} gated rows {every:.3f} %")
        else:
            f = figures(pair)
            judged = sum(r["delivered"] == "yes" and r["slowest_pin"] == "yes" for r in gated)
            lines.append(f"{variant} {corner}: intrinsic_self {f['intrinsic_self']:.3f} %, "
                         f"intrinsic_kit {f['intrinsic_kit']:.3f} % over {judged} rows; kit "
                         f"median over all {len(gated)} gated rows {every:.3f} %")
        for r in gated:
            if r["slowest_agrees"] == "no":
                lines.append(f"  {r['cell']} {r['pin']} {r['edge']}: slowest in the chain "
                             f"{r['when'] or 'no side'}, in the characterisation at that point "
                             f"{r['table_slowest_when'] or 'no side'}")
    return lines


# ---------------------------------------------------------------- the signoff bench


def bench_corner() -> Corner:
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise OlraError("SIGNOFF_CORNER is not set: the intrinsic bench runs under signoff")
    c = resolve(name)
    for variable, value in (("SIGNOFF_VDD", c.vdd), ("SIGNOFF_TEMP", c.temp)):
        got = os.environ.get(variable)
        if got is not None:
            try:
                same = math.isclose(float(got), value, abs_tol=1e-9)
            except ValueError:
                same = False
            if not same:
                raise OlraError(f"{variable} is {got}; corner {c.name} is at {value:g}")
    return c


def bench_cells(build: Path, variant: str, corner: str, cells: list[str]) -> list[str]:
    """The cells of the set that the pair delivers (olra/delivered.toml), each of which its
    written Liberty must hold, as it must hold no other; each chain result must come from the
    netlist and the characterisation on disk now."""
    if not delivered.is_delivered(variant, corner):
        raise OlraError(f"{variant}/{corner} is not a delivered pair (olra/delivered.toml)")
    out = set(delivered.left_out(variant, corner))
    wanted = [kit.short_name(c) for c in cells if kit.short_name(c) not in out]
    if not wanted:
        raise OlraError(f"{variant}/{corner} delivers none of {', '.join(cells)}")
    path = lib_path(build, variant, corner)
    held = [kit.short_name(c.name) for c in _library(path).cells]
    if sorted(held) != sorted(wanted):
        raise OlraError(f"{path} holds {', '.join(held) or 'no cell'}; the pair delivers "
                        f"{', '.join(wanted)}")
    for cell in wanted:
        data = results.load(build, variant, corner, cell)
        now = {"netlist_sha256": results.sha256(netlist_path(cell, variant, build)),
               "char_sha256": results.sha256(tables.characterise.result_path(build, variant,
                                                                          corner, cell))}
        for key, value in now.items():
            if data[key] != value:
                raise OlraError(f"chain result of {cell} {variant} {corner} is stale: its "
                                f"{key.removesuffix('_sha256')} changed since (run olra "
                                f"intrinsic)")
    return wanted


def bench(build: Path, variant: str, cells: list[str]) -> list[str]:
    corner = bench_corner().name
    found = rows(build, variant, corner, bench_cells(build, variant, corner, cells))
    f = figures(found)
    return [f"intrinsic_self = {f['intrinsic_self']:.4f}",
            f"intrinsic_kit = {f['intrinsic_kit']:.4f}"]


# ---------------------------------------------------------------- every result on disk


def on_disk(build: Path) -> list[tuple[str, str, str]]:
    """(variant, corner, cell) of every chain result under build/chain/."""
    found = []
    for path in sorted((Path(build) / "chain").glob("*/*/*.json")):
        variant, corner = path.parent.parent.name, path.parent.name
        found.append((variant, corner, kit.short_name(path.stem)))
    return found


def write_from_disk(build: Path) -> Path:
    """build/report/intrinsic.csv from every chain result on disk."""
    pairs: dict[tuple[str, str], list[str]] = {}
    for variant, corner, cell in on_disk(build):
        pairs.setdefault((variant, corner), []).append(cell)
    if not pairs:
        raise OlraError(f"no chain result under {Path(build) / 'chain'}: run olra intrinsic")
    return write_report(build, [(v, c, cells) for (v, c), cells in pairs.items()])
