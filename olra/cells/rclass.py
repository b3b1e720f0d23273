"""Which class of extracted R makes an rc cell slower than its c twin.

Each class of Magic's resistance (contacts to diffusion, diffusion, poly and its contacts, li1,
mcon and metal) is shorted in turn by extracting the cell again with a copy of the kit's Magic
tech file in which that class's resist and contact values are zero. Every copy is characterised
on the committed rc grids at tt, and so is the c netlist, so that each point has d_rc, d_c and
d_class. A class's share of the rc-to-c difference at a point is (d_rc - d_class) / (d_rc - d_c).
The copy with no value changed must give the rc netlist's own R and C, and the copy with every
class shorted must come close to c, or the study fails.
"""
from __future__ import annotations

import re
import shutil
import statistics
from pathlib import Path

from . import characterise, compare, extract, grids, liberty_model, netlist, nldm, tables
from ..core import jobs, kit
from ..core.corner import Corner
from ..core.errors import OlraError
from ..core.files import csv_text, write_atomic

CORNER = "tt"

# (keyword, type list) of the tech file's extract section; each class names every line it zeroes
CLASSES: dict[str, tuple[tuple[str, str], ...]] = {
    "diff_contacts": (("contact", "ndc,nsc"), ("contact", "ndic,ndilvtc,nndic"),
                      ("contact", "pdc,psc"), ("contact", "pdic,pdilvtc,pdihvtc"),
                      ("contact", "mvndc,mvnsc,mvndic"), ("contact", "mvpdc,mvpsc,mvpdic")),
    "diffusion": (("resist", "(*ndiff,nsd)/active"), ("resist", "(*pdiff,*psd)/active"),
                  ("resist", "(*mvndiff,mvnsd)/active"), ("resist", "(*mvpdiff,*mvpsd)/active")),
    "poly": (("resist", "(allpolynonres)/active"), ("resist", "rmp/active"),
             ("contact", "pc,xpc")),
    "li1": (("resist", "(allli)/locali"),),
    "metal": (("contact", "mcon"), ("resist", "(allm1)/metal1"), ("resist", "(allm2)/metal2"),
              ("resist", "(allm3)/metal3"), ("resist", "(allm4)/metal4"),
              ("resist", "(allm5)/metal5")),
}
# the copies a study extracts: none (the tech as it is), one class at a time, and all of them
COPIES = ("none", *CLASSES, "all")
# every class shorted must bring rc this close to c (median |d_all - d_c| / d_c)
ALL_TO_C_PCT = 1.0
# the none copy against the rc netlist of the build: each net's R and C
SAME_TOL = 1e-4

_LINE = re.compile(r"^(\s*)(resist|contact)(\s+)(\S+)(\s+)(\d+)(.*)$")


def tech_copy(text: str, copy: str) -> str:
    """The tech file's text with the resist and contact values of a class set to 0."""
    if copy not in COPIES:
        raise OlraError(f"unknown R class '{copy}'; classes are {', '.join(COPIES)}")
    zeroed = {line for name in (CLASSES if copy == "all" else [copy] if copy != "none" else [])
              for line in CLASSES[name]}
    lines = text.splitlines(keepends=True)
    start = [k for k, ln in enumerate(lines) if ln.strip() == "extract"]
    if len(start) != 1:
        raise OlraError(f"the tech file has {len(start)} extract sections, not one")
    found: set[tuple[str, str]] = set()
    for k in range(start[0] + 1, len(lines)):
        if lines[k].strip() == "end":
            break
        m = _LINE.match(lines[k])
        if m and (m.group(2), m.group(4)) in zeroed:
            found.add((m.group(2), m.group(4)))
            lines[k] = m.expand(r"\1\2\3\4\g<5>0\7") + ("\n" if lines[k].endswith("\n") else "")
    else:
        raise OlraError("the tech file's extract section has no end")
    missing = sorted(zeroed - found)
    if missing:
        raise OlraError(f"R class {copy}: no line {', '.join(' '.join(m) for m in missing)} "
                        f"in the tech file's extract section")
    return "".join(lines)


def share(d_rc: float, d_c: float, d_copy: float) -> float:
    """A class's share of the rc-to-c difference at one point."""
    if not d_rc > d_c:
        raise OlraError(f"rc ({d_rc:.6g}) is not slower than c ({d_c:.6g}) at this point: "
                        f"no difference to share")
    return (d_rc - d_copy) / (d_rc - d_c)


def study_build(build: Path, copy: str) -> Path:
    return build / "rclass" / copy


def _extract(cell: str, copy: str, build: Path) -> Path:
    where = study_build(build, copy)
    where.mkdir(parents=True, exist_ok=True)
    tech = where / kit.magic_tech().name
    write_atomic(tech, tech_copy(kit.magic_tech().read_text(), copy), "tech copy")
    return extract.extract_cell(cell, "rc", where, tech=tech, signal_r=copy != "all")


def _same_netlist(ours: Path, theirs: Path) -> None:
    a, b = netlist.read_netlist(ours), netlist.read_netlist(theirs)
    for what, x, y in (("R", a.r_by_net(), b.r_by_net()), ("C", a.c_by_net(), b.c_by_net())):
        for net in sorted(set(x) | set(y)):
            vx, vy = x.get(net, 0.0), y.get(net, 0.0)
            if abs(vx - vy) > SAME_TOL * max(abs(vx), abs(vy)):
                raise OlraError(f"the tech copy with no value changed gives net {net} {what} "
                                f"{vx:.6g}, the rc netlist {theirs} {vy:.6g}")


def _grids(cell: str, corner: Corner, build: Path) -> dict[str, tuple[list[float], list[float]]]:
    digest = grids.inputs_of(cell, "rc", corner, build)
    out = {}
    for arc in characterise.plan(cell, corner)["arcs"]:
        entry = grids.committed("rc", corner.name, cell, arc["pin"], arc["output"], digest)
        out[arc["pin"]] = (list(entry.index_1), list(entry.index_2))
    return out


def _characterise(cell: str, corner: Corner, variant: str, where: Path, run: Path,
                  arc_grids) -> Path:
    return characterise.characterise(cell, corner, variant, where, run, arc_grids=arc_grids)


def fall_tables(cell: str, variant: str, where: Path) -> dict[str, nldm.Table]:
    """cell_fall of each related pin, from a characterisation under `where`."""
    group = tables.cell_group(tables.load_char(variant, CORNER, cell, where))
    return {t.related_pin: t.cell_fall for pin in group.output_pins for t in pin.timing}


def kit_fall_median(cell: str, corner: Corner, falls: dict[str, nldm.Table]) -> float:
    """Median |error| (%) of cell_fall against the kit's tables of the corner."""
    kcell = liberty_model.read_kit_cell(corner.kit_lib, kit.full_name(cell))
    (output,) = characterise.plan(cell, corner)["outputs"]
    errs = []
    for pin, table in falls.items():
        errs += compare.errors_of(table, compare.worst_kit_timing(kcell, output, pin, "cell_fall"))
    return 100 * compare.median_abs(errs)


def summarise(falls: dict[str, dict[str, nldm.Table]]) -> list[dict]:
    """One row a (copy, pin) and a row for all pins: median share and delay moved."""
    rows = []
    for copy in COPIES:
        every_share, every_moved = [], []
        for pin in sorted(falls["rc"]):
            rc, c, ours = falls["rc"][pin], falls["c"][pin], falls[copy][pin]
            if not (rc.index_1 == c.index_1 == ours.index_1
                    and rc.index_2 == c.index_2 == ours.index_2):
                raise OlraError(f"{copy} {pin}: the tables are not on one grid")
            shares, moved = [], []
            for i in range(len(rc.index_1)):
                for j in range(len(rc.index_2)):
                    d_rc, d_c, d = rc.values[i][j], c.values[i][j], ours.values[i][j]
                    shares.append(share(d_rc, d_c, d))
                    moved.append(100 * (d - d_c) / d_c)
            every_share += shares
            every_moved += moved
            rows.append({"copy": copy, "pin": pin, "points": len(shares),
                         "share_pct": f"{100 * statistics.median(shares):.1f}",
                         "over_c_pct": f"{statistics.median(moved):.2f}"})
        rows.append({"copy": copy, "pin": "all", "points": len(every_share),
                     "share_pct": f"{100 * statistics.median(every_share):.1f}",
                     "over_c_pct": f"{statistics.median(every_moved):.2f}"})
    return rows


def check_all_shorted(rows: list[dict]) -> None:
    got = [r for r in rows if r["copy"] == "all" and r["pin"] == "all"]
    if len(got) != 1:
        raise OlraError("no row for every class shorted")
    if abs(float(got[0]["over_c_pct"])) > ALL_TO_C_PCT:
        raise OlraError(f"with every R class shorted cell_fall lies {got[0]['over_c_pct']} % "
                        f"from c (median), past {ALL_TO_C_PCT:g} %: a class is missing")


def run(cell: str, corner: Corner, build: Path) -> Path:
    """Extract every copy, characterise it and c on the rc grids, write the report."""
    if corner.name != CORNER:
        raise OlraError(f"the R-class study runs at {CORNER}, not {corner.name}")
    name = kit.short_name(cell)
    arc_grids = _grids(cell, corner, build)
    netlists = jobs.run([jobs.Job(f"rclass-extract-{copy}-{name}", _extract, (cell, copy, build))
                         for copy in COPIES])
    _same_netlist(netlists[f"rclass-extract-none-{name}"],
                  extract.output_path(build, "rc", cell))

    c_where = study_build(build, "c")
    c_netlist = extract.output_path(c_where, "c", cell)
    c_netlist.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(extract.netlist_path(cell, "c", build), c_netlist)

    todo = [jobs.Job(f"rclass-char-{copy}-{name}", _characterise,
                     (cell, corner, "rc", study_build(build, copy),
                      build / "run" / f"rclass-char-{copy}-{name}", arc_grids))
            for copy in COPIES]
    todo.append(jobs.Job(f"rclass-char-c-{name}", _characterise,
                         (cell, corner, "c", c_where, build / "run" / f"rclass-char-c-{name}", arc_grids)))
    jobs.run(todo)

    falls = {copy: fall_tables(cell, "rc", study_build(build, copy)) for copy in COPIES}
    falls["c"] = fall_tables(cell, "c", c_where)
    falls["rc"] = falls["none"]
    rows = summarise(falls)
    check_all_shorted(rows)
    kit_median = {copy: f"{kit_fall_median(cell, corner, falls[copy]):.2f}" for copy in (*COPIES, "c")}
    for row in rows:
        row["kit_fall_median_pct"] = kit_median[row["copy"]] if row["pin"] == "all" else ""
    rows.append({"copy": "c", "pin": "all", "points": "", "share_pct": "", "over_c_pct": "",
                 "kit_fall_median_pct": kit_median["c"]})
    r_rows = _r_by_class(cell, build)
    path = build / "report" / f"rclass_{name}.csv"
    write_atomic(path, csv_text(rows, f"olra rclass --cell {name}: cell_fall of {kit.full_name(cell)} "
                                      f"at tt on the committed rc grids, one R class shorted a copy"),
                 "R class report")
    write_atomic(build / "report" / f"rclass_r_{name}.csv",
                 csv_text(r_rows, f"olra rclass --cell {name}: each net's R (ohm) in each copy"),
                 "R class report")
    return path


def _r_by_class(cell: str, build: Path) -> list[dict]:
    per = {copy: netlist.read_netlist(extract.output_path(study_build(build, copy), "rc", cell))
           .r_by_net() for copy in COPIES}
    nets = sorted(set().union(*per.values()))
    return [{"copy": copy, **{net: f"{per[copy].get(net, 0.0):.2f}" for net in nets}}
            for copy in COPIES]
