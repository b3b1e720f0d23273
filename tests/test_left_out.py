"""Cells and arcs left out of a delivered pair stay true: each stands on signoff/pending with the
figure that this build measured, and one that now meets its bound must be delivered instead.
A cell left out for the kit median quotes its median (build/report/kit_median.csv, written by
olra compare); a cell left out for intrinsic_self quotes its largest |error| against the Liberty
over its pins and edges (build/report/intrinsic.csv, written by olra intrinsic), then that row's
split into the table's own error at the chain's point and the input edge's share, and every
delivered row of that report holds the bound. CI checks its own rows here; `make release`
runs this file as a script on the release's build and rows."""
import csv
import re
import sys
import tomllib
from pathlib import Path

import pytest
from kitcheck import reader_refuses

from olra.cells import delivered
from olra.chain import intrinsic
from olra.core import kit

ROOT = Path(__file__).parent.parent
PENDING = ROOT / "signoff" / "pending"
MEDIANS = ROOT / "build" / "report" / "kit_median.csv"
CONFIG = {"rc": "cells-rc", "c": "cells-c", "plain": "plain"}
RELEASE_MEDIANS = ROOT / "build" / "release" / "report" / "kit_median.csv"
RELEASE_CONFIG = {"rc": "cells-release-rc", "c": "cells-release-c", "plain": "plain-release"}
# a row's figure may differ from the build's by this many points (the csv has three decimals)
TOLERANCE = 0.1
FIGURE = re.compile(r"(\d+(?:\.\d+)?) %")


def bounds() -> dict[str, float]:
    cells = tomllib.loads((ROOT / "signoff" / "cells.limits.toml").read_text())["limits"]
    plain = tomllib.loads((ROOT / "signoff" / "plain.limits.toml").read_text())["limits"]
    return {"rc": cells["reference_extracted_pct"], "c": cells["reference_extracted_pct"],
            "plain": plain["reference_plain_pct"]}


def read_medians(path: Path) -> dict[tuple[str, str, str], float]:
    with open(path, newline="") as fh:
        found = list(csv.DictReader(fh))
    if not found:
        raise ValueError(f"{path}: no rows")
    out = {}
    for row in found:
        try:
            out[(row["variant"], row["corner"], row["cell"])] = float(row["median_abs_error_pct"])
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: garbled row {row}") from None
    return out


def row_key(variant: str, corner: str, cell: str, config: dict[str, str] = CONFIG) -> str:
    return f"{config[variant]}:liberty:{kit.full_name(cell)}/{corner}/present"


def pending_rows(pending: str) -> dict[str, str]:
    rows = {}
    for line in pending.splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows[key] = reason
    return rows


def row_problems(key: str, rows: dict[str, str], measured: float, bound: float,
                 digits: int) -> list[str]:
    """A left-out item still misses its bound, and its row quotes the build's figure first."""
    out = []
    if measured <= bound:
        out.append(f"{key}: {measured:.{digits}f} % meets {bound:g} %; deliver it")
    if key not in rows:
        return out + [f"{key}: left out and not listed"]
    quoted = FIGURE.search(rows[key])
    if quoted is None:
        out.append(f"{key}: the row quotes no figure")
    elif round(abs(float(quoted.group(1)) - measured), 6) > TOLERANCE:
        out.append(f"{key}: the row quotes {quoted.group(1)} %, the build measured "
                   f"{measured:.{digits}f} %")
    return out


def problems(pending: str, left_out: dict[tuple[str, str], list[str]],
             medians: dict[tuple[str, str, str], float], limit: dict[str, float],
             config: dict[str, str] = CONFIG, also_listed: frozenset = frozenset()) -> list[str]:
    """What is untrue of the left-out rows of one set's configurations: a row's first figure is
    the cell's kit median. Rows of the other set's configurations are not read."""
    rows = pending_rows(pending)
    found = []
    wanted = set()
    for (variant, corner), cells in left_out.items():
        for cell in cells:
            key = row_key(variant, corner, cell, config)
            wanted.add(key)
            measured = medians.get((variant, corner, kit.full_name(cell)))
            if measured is None:
                found.append(f"{key}: the build measured no kit median")
                continue
            found += row_problems(key, rows, measured, limit[variant], 3)
    for key in rows:
        if (key.split(":")[0] in config.values() and ":liberty:" in key
                and key.endswith("/present") and key not in wanted | also_listed):
            found.append(f"{key}: listed, and the cell is not left out")
    return found


def left_out_built(medians: dict[tuple[str, str, str], float]) -> dict[tuple[str, str], list[str]]:
    """The cells of each delivered pair left out for the kit median that this build measured."""
    built = {cell for _, _, cell in medians}
    return {pair: [c for c in delivered.left_out_for(*pair, "kit_median")
                   if kit.full_name(c) in built]
            for pair in delivered.pairs()}


def test_left_out_rows_quote_this_runs_kit_median():
    medians = read_medians(MEDIANS)
    assert problems(PENDING.read_text(), left_out_built(medians), medians, bounds(),
                    also_listed=intrinsic_keys(intrinsic_out_built(read_intrinsic(INTRINSIC)))
                    | arc_keys()) == []


# ---------------------------------------------------------------- left out for intrinsic_self

INTRINSIC = ROOT / "build" / "report" / "intrinsic.csv"
RELEASE_INTRINSIC = ROOT / "build" / "release" / "report" / "intrinsic.csv"


def self_bound() -> float:
    """intrinsic_self's bound, as signoff/cells.toml's spec row gives it."""
    specs = tomllib.loads((ROOT / "signoff" / "cells.toml").read_text())["spec"]
    return next(s["max"] for s in specs if s["name"] == "intrinsic_self")


def read_intrinsic(path: Path) -> list[dict]:
    """The gated rows of build/report/intrinsic.csv (the chain's slowest state of each pin and
    edge), with |self error| and the two parts as numbers."""
    lines = [ln for ln in Path(path).read_text().splitlines() if ln and not ln.startswith("#")]
    found = list(csv.DictReader(lines))
    if not found:
        raise ValueError(f"{path}: no rows")
    for row in found:
        try:
            row["signed"] = float(row["self_error_pct"])
            row["self"] = abs(row["signed"])
            row["table"] = float(row["table_error_pct"])
            row["share"] = float(row["edge_share_pct"])
            (row["variant"], row["corner"], row["cell"], row["pin"], row["edge"],
             row["delivered"])
            if row["gated"] not in ("yes", "no"):
                raise ValueError(row["gated"])
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: garbled row {row}") from None
    return [r for r in found if r["gated"] == "yes"]


# "reads -10.52 % = +1.81 % table - 12.33 % edge": the gated error, the table's own error at
# the chain's point and the input edge's share, all against t_int
SPLIT = re.compile(r"reads ([+-]\d+\.\d+) % = ([+-]\d+\.\d+) % table ([+-]) (\d+\.\d+) % edge")
ADD_UP = 0.01   # points: three figures of two decimals each


def split_problems(key: str, reason: str, worst: dict) -> list[str]:
    """The row splits its figure into its two parts, which add up, each within TOLERANCE of the
    build's worst gated row."""
    m = SPLIT.search(reason)
    if m is None:
        return [f"{key}: the row states no split of its figure"]
    gated, table = float(m.group(1)), float(m.group(2))
    share = float(m.group(3) + m.group(4))
    out = []
    if round(abs(gated - (table + share)), 6) > ADD_UP:
        out.append(f"{key}: {table:+.2f} % and {share:+.2f} % do not add up to {gated:+.2f} %")
    for name, quoted, built in (("gated", gated, worst["signed"]), ("table", table, worst["table"]),
                                ("edge", share, worst["share"])):
        if round(abs(quoted - built), 6) > TOLERANCE:
            out.append(f"{key}: the row quotes {quoted:+.2f} % {name}, the build measured "
                       f"{built:+.2f} % ({worst['pin']} {worst['edge']})")
    return out


def intrinsic_out_built(found: list[dict]) -> dict[tuple, list]:
    """(variant, corner) -> cells left out for intrinsic_self that this build measured."""
    built = {(r["variant"], r["corner"], r["cell"]) for r in found}
    return {(variant, corner): [c for c in delivered.left_out_for(variant, corner, "intrinsic_self")
                                if (variant, corner, c) in built]
            for variant, corner in delivered.pairs()}


def arc_keys(config=CONFIG) -> frozenset:
    """Rows of cells left out whole for an arc (tests/test_pending.py holds their figures)."""
    return frozenset(row_key(v, c, cell, config) for v, c in delivered.pairs()
                     for cell in {a[0] for a in delivered.left_out_arcs_for(v, c, "midpoint")})


def intrinsic_keys(left: dict, config=CONFIG) -> frozenset:
    return frozenset(row_key(v, c, cell, config) for (v, c), cells in left.items()
                     for cell in cells)


def intrinsic_problems(pending: str, left: dict, found: list[dict], bound: float,
                       config: dict[str, str] = CONFIG) -> list[str]:
    """What is untrue of the intrinsic rows: each left-out cell quotes its largest |error|
    first and still misses, and every delivered row holds the bound."""
    rows = pending_rows(pending)
    out = []
    for (variant, corner), cells in left.items():
        for cell in cells:
            key = row_key(variant, corner, cell, config)
            mine = [r for r in found
                    if (r["variant"], r["corner"], r["cell"]) == (variant, corner, cell)]
            if not mine:
                out.append(f"{key}: the build measured no intrinsic delay")
                continue
            out += row_problems(key, rows, max(r["self"] for r in mine), bound, 2)
            if key in rows:
                out += split_problems(key, rows[key], max(mine, key=lambda r: r["self"]))
    for r in found:
        if r["delivered"] == "yes" and r["self"] > bound:
            out.append(f"{r['variant']}/{r['corner']}/{r['cell']}/{r['pin']} {r['edge']}: "
                       f"delivered at {r['self']:.2f} %, past {bound:g} %")
    return out


def test_intrinsic_rows_quote_this_runs_figure():
    found = read_intrinsic(INTRINSIC)
    assert intrinsic_problems(PENDING.read_text(), intrinsic_out_built(found), found,
                              self_bound()) == []


# ---------------------------------------------------------------- made-up rows

LEFT = {("rc", "tt"): ["nand3_2"]}
KEY = "cells-rc:liberty:sky130_fd_sc_hd__nand3_2/tt/present"
LIMIT = {"rc": 10.0, "c": 10.0, "plain": 25.0}


def measured(value):
    return {("rc", "tt", "sky130_fd_sc_hd__nand3_2"): value}


def pending(figure="10.888"):
    return f"# a comment\n{KEY}  left out: {figure} % from the kit (run X); 11.309 % in CI-1\n"


@pytest.mark.parametrize("value", [10.888, 10.988, 10.788])
def test_a_row_within_a_tenth_of_a_point_holds(value):
    assert problems(pending(), LEFT, measured(value), LIMIT) == []


@pytest.mark.parametrize("value", [10.989, 10.787])
def test_a_row_with_a_wrong_figure_fails(value):
    assert problems(pending(), LEFT, measured(value), LIMIT) == [
        f"{KEY}: the row quotes 10.888 %, the build measured {value:.3f} %"]


def test_a_left_out_cell_that_meets_the_bound_fails():
    assert problems(pending("10.0"), LEFT, measured(10.0), LIMIT) == [
        f"{KEY}: 10.000 % meets 10 %; deliver it"]
    assert problems(pending("10.001"), LEFT, measured(10.001), LIMIT) == []


def test_a_missing_row_a_bare_row_and_a_stale_row_fail():
    assert problems("", LEFT, measured(10.888), LIMIT) == [f"{KEY}: left out and not listed"]
    assert problems(f"{KEY}  left out, figure to come\n", LEFT, measured(10.888), LIMIT) == [
        f"{KEY}: the row quotes no figure"]
    assert problems(pending(), {}, {}, LIMIT) == [f"{KEY}: listed, and the cell is not left out"]


def test_a_cell_the_build_did_not_measure_fails():
    assert problems(pending(), LEFT, {}, LIMIT) == [f"{KEY}: the build measured no kit median"]


def test_a_missing_or_garbled_median_report_fails(tmp_path):
    head = "variant,corner,cell,entries,median_abs_error_pct\n"
    reader_refuses(read_medians, tmp_path / "kit_median.csv", head, "no rows",
                   [head + "rc,tt,x,4,ten\n", "variant,corner,cell\nrc,tt,x\n"], "garbled row")


def test_rows_of_the_other_set_are_not_read():
    release = "cells-release-rc:liberty:sky130_fd_sc_hd__nand3_2/tt/present  12.000 % (run R)\n"
    assert problems(pending() + release, LEFT, measured(10.888), LIMIT) == []
    assert problems(pending() + release, LEFT, measured(12.0), LIMIT, RELEASE_CONFIG) == []
    assert problems(pending() + release, LEFT, measured(10.888), LIMIT, RELEASE_CONFIG) == [
        "cells-release-rc:liberty:sky130_fd_sc_hd__nand3_2/tt/present: the row quotes "
        "12.000 %, the build measured 10.888 %"]


# made-up intrinsic rows

IKEY = "cells-c:liberty:sky130_fd_sc_hd__nand3_2/tt/present"
MKEY = "cells-c:liberty:sky130_fd_sc_hd__mux2i_1/tt/present"
ILEFT = {("c", "tt"): ["nand3_2", "mux2i_1"]}


def irow(cell, pin, edge, err, status="no: left out", table=1.0):
    return {"variant": "c", "corner": "tt", "cell": cell, "pin": pin, "edge": edge,
            "signed": err, "self": abs(err), "table": table, "share": err - table,
            "delivered": status}


def ifound(nand=-10.49, mux=-5.71, inv=4.9, nand_table=1.81):
    return [irow("nand3_2", "C", "rise", nand, table=nand_table),
            irow("nand3_2", "C", "fall", 9.03),
            irow("mux2i_1", "A0", "rise", mux), irow("mux2i_1", "A0", "fall", -1.0),
            irow("inv_1", "A", "rise", inv, "yes")]


def ipending(nand="10.49", mux="5.71", split="-10.49 % = +1.81 % table - 12.30 % edge"):
    return (f"{IKEY}  left out of the c tt Liberty: intrinsic_self {nand} % against 5 %; its C "
            f"rise reads {split} (run X)\n"
            f"{MKEY}  left out: intrinsic_self {mux} %; its A0 rise reads "
            f"-{mux} % = +1.00 % table - {float(mux) + 1:.2f} % edge (run X)\n")


@pytest.mark.parametrize("order", [1, -1])
def test_intrinsic_rows_that_quote_the_largest_error_hold(order):
    assert intrinsic_problems(ipending(), ILEFT, ifound()[::order], 5.0) == []
    assert intrinsic_problems(ipending(nand="10.39"), ILEFT, ifound()[::order], 5.0) == []


def test_an_intrinsic_row_past_a_tenth_of_a_point_fails():
    assert intrinsic_problems(ipending(nand="10.38"), ILEFT, ifound(), 5.0) == [
        f"{IKEY}: the row quotes 10.38 %, the build measured 10.49 %"]


@pytest.mark.parametrize("table, fails", [(1.81, False), (1.91, False), (1.71, False),
                                          (1.92, True), (1.70, True)])
def test_an_intrinsic_rows_parts_within_a_tenth_of_a_point_hold(table, fails):
    # the row quotes +1.81 % table and -12.30 % edge; the build's edge share moves with its table
    got = intrinsic_problems(ipending(), ILEFT, ifound(nand_table=table), 5.0)
    assert bool(got) == fails
    if fails:
        assert f"the row quotes +1.81 % table, the build measured {table:+.2f} %" in got[0]
        assert "the row quotes -12.30 % edge" in got[1]


@pytest.mark.parametrize("split, words", [
    ("-10.49 % = +1.81 % table - 12.31 % edge", None),
    ("-10.49 % = +1.82 % table - 12.30 % edge", None),
    ("-10.49 % = +1.81 % table - 12.32 % edge", "do not add up to -10.49 %"),
    ("-10.49 % = +1.83 % table - 12.30 % edge", "do not add up to -10.49 %"),
    ("-10.49 % from the edge's shape", "states no split"),
])
def test_a_row_whose_parts_do_not_add_up_fails(split, words):
    got = intrinsic_problems(ipending(split=split), ILEFT, ifound(), 5.0)
    if words is None:
        assert got == []
    else:
        assert len(got) == 1 and words in got[0]


def test_an_intrinsic_cell_that_meets_the_bound_fails():
    assert intrinsic_problems(ipending(mux="5.00"), ILEFT, ifound(mux=-5.0), 5.0) == [
        f"{MKEY}: 5.00 % meets 5 %; deliver it"]
    assert intrinsic_problems(ipending(mux="5.01"), ILEFT, ifound(mux=-5.01), 5.0) == []


def test_a_delivered_row_past_the_bound_fails():
    assert intrinsic_problems(ipending(), ILEFT, ifound(inv=5.01), 5.0) == [
        "c/tt/inv_1/A rise: delivered at 5.01 %, past 5 %"]
    assert intrinsic_problems(ipending(), ILEFT, ifound(inv=-5.0), 5.0) == []


def test_a_missing_intrinsic_row_or_measurement_fails():
    assert intrinsic_problems(ipending().splitlines()[0] + "\n", ILEFT, ifound(), 5.0) == [
        f"{MKEY}: left out and not listed"]
    assert intrinsic_problems(ipending(), ILEFT, ifound()[2:], 5.0) == [
        f"{IKEY}: the build measured no intrinsic delay"]


def test_an_intrinsic_row_is_no_stale_kit_median_row():
    # a cell left out for intrinsic_self stands under the same key as one left out for the
    # kit median; the kit median check takes it as listed
    assert problems(ipending(), {}, {}, LIMIT, also_listed=intrinsic_keys(ILEFT)) == []
    assert problems(ipending(), {}, {}, LIMIT) == [
        f"{IKEY}: listed, and the cell is not left out", f"{MKEY}: listed, and the cell is not left out"]


def test_a_missing_or_garbled_intrinsic_report_fails(tmp_path):
    short = "variant,corner,cell,pin,delivered,self_error_pct\n"
    head = "variant,corner,cell,pin,edge,delivered,gated,self_error_pct,table_error_pct," \
           "edge_share_pct\n"
    garbled = [head + line for line in ("c,tt,x,A,rise,yes,yes,five,1,2\n",
                                        "c,tt,x,A,rise,yes,maybe,3,1,2\n",
                                        "c,tt,x,A,rise,yes,yes,3,1,\n")]
    reader_refuses(read_intrinsic, tmp_path / "intrinsic.csv", "# header\n" + short, "no rows",
                   garbled + [short + "c,tt,x,A,yes,3\n"], "garbled row")


def test_every_row_of_the_report_adds_up():
    lines = [ln for ln in INTRINSIC.read_text().splitlines() if ln and not ln.startswith("#")]
    every = list(csv.DictReader(lines))
    assert every and [p for p in map(intrinsic.parts_problem, every) if p] == []


def test_the_report_splits_every_state():
    # every side state of every pin has a row for each edge, one of them gated
    lines = [ln for ln in INTRINSIC.read_text().splitlines() if ln and not ln.startswith("#")]
    every = list(csv.DictReader(lines))
    by = {}
    for r in every:
        by.setdefault((r["variant"], r["cell"], r["pin"], r["edge"]), []).append(r)
    assert by and all(sum(r["gated"] == "yes" for r in group) == 1 for group in by.values())


if __name__ == "__main__" and sys.argv[1:] == ["release"]:
    release_medians = read_medians(RELEASE_MEDIANS)
    release_intrinsic = read_intrinsic(RELEASE_INTRINSIC)
    release_left = intrinsic_out_built(release_intrinsic)
    found = problems(PENDING.read_text(), left_out_built(release_medians), release_medians,
                     bounds(), RELEASE_CONFIG,
                     intrinsic_keys(release_left, RELEASE_CONFIG) | arc_keys(RELEASE_CONFIG))
    found += intrinsic_problems(PENDING.read_text(), release_left, release_intrinsic,
                                self_bound(), RELEASE_CONFIG)
    print("\n".join(found) or "release: every left-out row quotes this build's figure")
    sys.exit(1 if found else 0)
