"""olra.cells.refine on made-up arcs; a bilinear arc interpolates exactly, so only a planted shape misses."""
import json
import math

import pytest

from olra.cells import characterise, grids, refine, tables
from olra.core.corner import resolve
from olra.core.errors import OlraError

I1 = [0.01, 0.05, 0.2, 0.6, 1.5]              # ns
I2 = [0.0005, 0.002, 0.008, 0.03, 0.18]       # pF


def bilinear(x1, x2):
    # ns: every corner differs; bilinear interpolation is exact on it
    return 0.02 + 0.3 * x1 + 4.0 * x2 + 2.0 * x1 * x2


def arc_value(f):
    return lambda x1, x2: {k: f(x1, x2) for k in refine.TIMING}


def bump_at(f, at, size):
    return lambda x1, x2: f(x1, x2) + (size if (x1, x2) == at else 0.0)


# ---------------------------------------------------------------- the bound

@pytest.mark.parametrize("table_ps, ngspice_ps, holds", [
    (50 * 1.0501, 50.0, False),      # 5.01 % at 50 ps: past
    (50 * 1.0499, 50.0, True),       # 4.99 %: inside
    (50 * 0.9499, 50.0, False),      # -5.01 %: past, fast side
    (10 + 2.01, 10.0, False),        # 2.01 ps at 10 ps: past (5 % would be 0.5 ps)
    (10 + 1.99, 10.0, True),         # 1.99 ps: inside
    (-3.0 - 2.01, -3.0, False),      # a delay below zero: 2 ps floor on |value|
])
def test_bound_just_past_and_just_inside(table_ps, ngspice_ps, holds):
    assert (refine.excess(table_ps / 1e3, ngspice_ps / 1e3) <= 1) is holds


def test_aim_is_inside_the_bound():
    # 4.5 % at 100 ps holds the bound, misses the aim
    assert refine.excess(0.1045, 0.1) <= 1 < refine.excess(0.1045, 0.1, refine.AIM)
    # 1.8 ps at 10 ps likewise
    assert refine.excess(0.0118, 0.01) <= 1 < refine.excess(0.0118, 0.01, refine.AIM)


def test_excess_of_not_a_number_fails():
    with pytest.raises(OlraError, match="not a number"):
        refine.excess(math.nan, 0.1)


# ---------------------------------------------------------------- grids

def test_fine_interleaves_arithmetic_midpoints():
    assert refine.fine([0.01, 0.05, 0.2]) == [0.01, 0.03, 0.05, 0.125, 0.2]


def test_midpoint_too_narrow_to_split_fails():
    with pytest.raises(OlraError, match="too narrow"):
        refine.midpoint(1.0, 1.0000001)


def test_judge_counts_every_off_grid_point():
    mids = refine.judge(I1, I2, arc_value(bilinear))
    # 9 x 9 fine points less the 5 x 5 grid, four kinds each
    assert len(mids) == (81 - 25) * 4
    assert {m.off for m in mids} == {"1", "2", "12"}
    assert max(m.excess() for m in mids) < 1e-9


def test_every_midpoint_holds_gains_no_point():
    mids = refine.judge(I1, I2, arc_value(bilinear))
    assert refine.additions(I1, I2, mids, arc_value(bilinear)) == ({}, {})


def tent(x, a, c, b):
    """0 at a and b, 1 at c, linear between."""
    return max(0.0, min((x - a) / (c - a), (b - x) / (b - c)))


def test_one_slew_interval_misses_gains_a_point_in_that_interval_only():
    # a pyramid at (0.4 ns, I2[1]) over slew interval 2: 0.4 ns is its midpoint, I2[1] a grid line
    at = refine.midpoint(I1[2], I1[3])
    f = arc_value(lambda x1, x2: bilinear(x1, x2) + 0.1 * tent(x1, I1[2], at, I1[3])
                  * tent(x2, I2[0], I2[1], I2[2]))
    mids = refine.judge(I1, I2, f)
    assert {(m.i, m.off) for m in mids if m.excess(refine.AIM) > 1} >= {(2, "1")}
    add1, add2 = refine.additions(I1, I2, mids, f)
    assert set(add1) == {2} and add2 == {}
    grown = refine.grow(I1, add1)
    assert grown == sorted(I1 + [at])
    # on the grown grid the pyramid is bilinear in every cell: nothing more to add
    assert refine.additions(grown, I2, refine.judge(grown, I2, f), f) == ({}, {})


def test_one_load_interval_misses_gains_a_load_point_only():
    # a pyramid over load interval 0, peaking on the last slew line: the centres of the last slew
    # interval hold once the load point is added (linear along slew from the edge midpoints)
    at = refine.midpoint(I2[0], I2[1])
    f = arc_value(lambda x1, x2: bilinear(x1, x2) + 0.1 * tent(x1, I1[3], I1[4], 2 * I1[4])
                  * tent(x2, I2[0], at, I2[1]))
    mids = refine.judge(I1, I2, f)
    assert any(m.off == "12" and m.excess(refine.AIM) > 1 for m in mids)
    add1, add2 = refine.additions(I1, I2, mids, f)
    assert add1 == {} and set(add2) == {0}


def test_centre_bump_alone_gains_a_point_on_both_axes_there():
    at = (refine.midpoint(I1[1], I1[2]), refine.midpoint(I2[3], I2[4]))
    f = arc_value(bump_at(bilinear, at, 0.1))
    add1, add2 = refine.additions(I1, I2, refine.judge(I1, I2, f), f)
    assert set(add1) == {1} and set(add2) == {3}


def test_curvature_along_slew_adds_slew_points_only():
    f = arc_value(lambda x1, x2: bilinear(x1, x2) + 0.5 * x1 * x1)
    mids = refine.judge(I1, I2, f)
    add1, add2 = refine.additions(I1, I2, mids, f)
    assert add2 == {}
    assert set(add1) == {k for k in range(4) if
                         any(m.i == k and "1" in m.off and m.excess(refine.AIM) > 1 for m in mids)}
    assert 3 in add1                                     # the last interval curves most


def test_worst_is_picked_in_both_orders():
    small = refine.Midpoint("cell_rise", 0.1, 0.001, 0, 0, "1", 0.101, 0.100)
    large = refine.Midpoint("cell_fall", 0.1, 0.001, 0, 0, "1", 0.110, 0.100)
    assert refine.worst([small, large]) is large
    assert refine.worst([large, small]) is large


def test_worst_of_nothing_fails():
    with pytest.raises(OlraError, match="no midpoint"):
        refine.worst([])


def test_grow_keeps_the_worst_intervals_up_to_the_cap():
    index = [1.0, 2.0, 3.0, 4.0]
    assert refine.grow(index, {0: 1.5, 2: 3.0}, cap=5) == [1.0, 2.0, 3.0, 3.5, 4.0]
    assert refine.grow(index, {2: 3.0, 0: 1.5}, cap=5) == [1.0, 2.0, 3.0, 3.5, 4.0]
    assert refine.grow(index, {0: 1.5, 2: 3.0}, cap=4) == index
    assert refine.grow(index, {0: 1.5, 2: 3.0}) == [1.0, 1.5, 2.0, 3.0, 3.5, 4.0]


# ---------------------------------------------------------------- one cell's rounds

def fake_cell(monkeypatch, f, calls):
    """refine_cell with a made-up one-arc cell: the session returns (x1, x2), point_values f."""
    plan = {"cell": "sky130_fd_sc_hd__inv_1", "inputs": ["A"], "outputs": ["Y"],
            "arcs": [{"output": "Y", "pin": "A", "function": "!A",
                      "timing_sense": "negative_unate",
                      "states": [{"side": {}, "sense": "negative_unate"}],
                      "index_1": list(I1), "index_2": list(I2)}],
            "leakage": [{"A": 0}, {"A": 1}]}

    def session(cell, corner, variant, build, run_dir, p, points, leakage=True):
        calls.append([list(pts) for pts in points])
        return {"arcs": [[[{"at": pt}] for pt in pts] for pts in points],
                "leakage": [{"state": {"A": 0}, "ileak": 0.0}] if leakage else [],
                "cost": {"transients": sum(map(len, points)), "cpu_s": 0.0, "wall_s": 0.0}}

    def values(data, arc, pts, load, where=""):
        x1, x2 = pts[0]["at"]
        return {k: f(x1, x2) for k in refine.TIMING + refine.POWER}

    monkeypatch.setattr(characterise, "plan", lambda cell, corner: json.loads(json.dumps(plan)))
    monkeypatch.setattr(characterise, "session", session)
    monkeypatch.setattr(tables, "point_values", values)
    monkeypatch.setattr(grids, "inputs_of", lambda *a: {"netlist": "made up"})
    monkeypatch.setattr(refine, "_data", lambda p, corner, leakage: {"cell": p["cell"]})


def test_cell_whose_midpoints_hold_runs_one_session(monkeypatch, tmp_path):
    calls = []
    fake_cell(monkeypatch, bilinear, calls)
    path = refine.refine_cell("inv_1", "plain", resolve("tt"), tmp_path, tmp_path / "run")
    (entry,) = refine.entries_of(path)
    assert (entry.index_1, entry.index_2, entry.holds) == (tuple(I1), tuple(I2), True)
    assert entry.figures["rounds"] == 0 and len(calls) == 1 and len(calls[0][0]) == 81


def test_cell_with_one_pyramid_adds_one_point_and_measures_only_new_points(monkeypatch,
                                                                           tmp_path):
    calls = []
    at = refine.midpoint(I1[2], I1[3])
    fake_cell(monkeypatch, lambda x1, x2: bilinear(x1, x2) + 0.1 * tent(x1, I1[2], at, I1[3])
              * tent(x2, I2[0], I2[1], I2[2]), calls)
    (entry,) = refine.entries_of(refine.refine_cell("inv_1", "plain", resolve("tt"), tmp_path,
                                                    tmp_path / "run"))
    assert entry.index_1 == tuple(sorted(I1 + [at])) and entry.index_2 == tuple(I2)
    assert (entry.figures["added_1"], entry.figures["added_2"], entry.figures["rounds"]) == (1, 0, 1)
    assert entry.holds and entry.figures["before"]["slew_ns"] == at
    # round 2 measures the two new quarter points on each of the 9 fine loads, nothing twice
    assert len(calls) == 2 and len(calls[1][0]) == 18
    assert not set(calls[0][0]) & set(calls[1][0])


def test_cell_that_never_holds_stops_at_the_round_and_point_limits(monkeypatch, tmp_path):
    calls = []
    rough = lambda x1, x2: bilinear(x1, x2) + 0.05 * math.sin(1e3 * x1) * math.sin(1e5 * x2)
    fake_cell(monkeypatch, rough, calls)
    (entry,) = refine.entries_of(refine.refine_cell("inv_1", "plain", resolve("tt"), tmp_path,
                                                    tmp_path / "run"))
    assert not entry.holds
    assert len(entry.index_1) <= refine.MAX_POINTS and len(entry.index_2) <= refine.MAX_POINTS
    assert entry.figures["rounds"] <= refine.ROUNDS and len(calls) <= refine.ROUNDS + 1


def test_negative_rounds_fail(tmp_path):
    with pytest.raises(OlraError, match="not negative"):
        refine.refine_cell("inv_1", "plain", resolve("tt"), tmp_path, tmp_path / "run", rounds=-1)


# ---------------------------------------------------------------- results on disk

def test_missing_refined_result_fails(tmp_path):
    with pytest.raises(OlraError, match="not a refinement result"):
        refine.entries_of(tmp_path / "none.json")


@pytest.mark.parametrize("text", ['{"arcs": [', '{"variant": "c"}', '[]'])
def test_garbled_refined_result_fails(tmp_path, text):
    path = tmp_path / "r.json"
    path.write_text(text)
    with pytest.raises(OlraError, match="not a refinement result"):
        refine.entries_of(path)


def test_refined_result_whose_digest_is_not_its_inputs_fails(monkeypatch, tmp_path):
    fake_cell(monkeypatch, bilinear, [])
    path = refine.refine_cell("inv_1", "plain", resolve("tt"), tmp_path, tmp_path / "run")
    data = json.loads(path.read_text())
    data["inputs"]["netlist"] = "another netlist"
    path.write_text(json.dumps(data))
    with pytest.raises(OlraError, match="digest"):
        refine.entries_of(path)


def test_write_grids_merges_and_reports(monkeypatch, tmp_path):
    fake_cell(monkeypatch, bilinear, [])
    path = refine.refine_cell("inv_1", "plain", resolve("tt"), tmp_path, tmp_path / "run")
    grid_file = tmp_path / "grids.toml"
    refine.write_grids([path], "olra refine --cell inv_1", grid_file, tmp_path)
    (entry,) = grids.read(grid_file)
    assert entry.index_1 == tuple(I1) and entry.holds
    assert "holds" in (tmp_path / "report" / "refine.csv").read_text()
    assert grid_file.read_text().startswith("# Generated by OLRA; do not edit.")


# ---------------------------------------------------------------- CI's midpoint judgement

def report_row(excess, arc="A->Y"):
    return {"variant": "c", "corner": "tt", "cell": "nand3_2", "arc": arc, "kind": "cell_fall",
            "slew_ns": 0.2, "load_pf": 0.0077, "table_ps": 105.9, "ngspice_ps": 110.1,
            "error_pct": -3.8, "excess": excess}


def test_midpoint_report_holding_is_written(tmp_path):
    path = refine.write_midpoints([report_row(0.76), report_row(1.0)], "nand3_2", "c", "tt",
                                  tmp_path)
    assert path.name == "midpoints_c_tt_nand3_2.csv" and "0.76" in path.read_text()


@pytest.mark.parametrize("order", [(1.0001, 0.2), (0.2, 1.0001)])
def test_midpoint_just_past_the_bound_fails_in_either_order(tmp_path, order):
    with pytest.raises(OlraError, match="1 midpoints miss 5 % or 2 ps"):
        refine.write_midpoints([report_row(x) for x in order], "nand3_2", "c", "tt", tmp_path)
    assert (tmp_path / "report" / "midpoints_c_tt_nand3_2.csv").is_file()


def test_midpoint_report_of_no_rows_fails(tmp_path):
    with pytest.raises(OlraError, match="no rows"):
        refine.write_midpoints([], "nand3_2", "c", "tt", tmp_path)


def test_midpoints_of_a_build_not_on_committed_grids_fail(tmp_path):
    path = characterise.result_path(tmp_path, "c", "tt", "nand3_2")
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"cell": "sky130_fd_sc_hd__nand3_2", "vdd": 1.8, "arcs": [],
                                "leakage": [], "inputs": [], "outputs": ["Y"],
                                "thresholds": {}, "grids": "given"}))
    with pytest.raises(OlraError, match="not characterised on the committed grids"):
        refine.measure_midpoints("nand3_2", "c", resolve("tt"), tmp_path, tmp_path / "run", "A")


def test_midpoints_of_a_missing_build_fail(tmp_path):
    with pytest.raises(OlraError, match="no characterisation"):
        refine.measure_midpoints("nand3_2", "c", resolve("tt"), tmp_path, tmp_path / "run", "A")
