"""olra report on made-up sets whose counts are known, and on the flow's build."""
import csv
import json
from pathlib import Path

import pytest
from kitcheck import built_rows

from olra import report
from olra.core.errors import OlraError

ROOT = Path(__file__).parent.parent
BUILD = ROOT / "build"


def test_values_either_side_of_the_bound_fall_in_the_right_bins():
    b = 5.0
    values = [b, b * (1 - 1e-9), b * (1 + 1e-9), -b, -b * (1 - 1e-9), -b * (1 + 1e-9), 0.0,
              4 * b, 4 * b * (1 + 1e-9), -4 * b * (1 + 1e-9), -30.0]
    edges, counts, below, above = report.bins(values, b)
    k = len(counts) // 2
    assert len(edges) == len(counts) + 1 == 41
    assert edges[k + 5] == b and edges[k - 5] == -b and edges[0] == -20.0
    # (4, 5] holds the bound and just inside it; (5, 6] just past it
    assert counts[k + 4] == 2 and counts[k + 5] == 1
    # [-5, -4) holds -5 and just inside; [-6, -5) just past
    assert counts[k - 5] == 2 and counts[k - 6] == 1
    assert counts[k] == 1                     # zero: the first bin above
    assert counts[-1] == 1                    # 20 exactly, the axis' last bin
    assert (below, above) == (2, 1)
    assert sum(counts) + below + above == len(values)
    assert report.inside(values, b) == 5


def test_bins_of_another_bound_and_width():
    edges, counts, below, above = report.bins([0.3, 0.31, -0.29], 0.3, per_bound=3, reach=2)
    assert edges[0] == -0.6 and edges[-1] == 0.6 and len(counts) == 12
    # (0.2, 0.3] holds the bound, (0.3, 0.4] just past it, [-0.3, -0.2) just inside -0.3
    assert counts[8] == 1 and counts[9] == 1 and counts[3] == 1 and counts[2] == 0
    assert (below, above) == (0, 0)


@pytest.mark.parametrize("values, bound, message", [
    ([], 5.0, "no value"),
    ([1.0, float("nan")], 5.0, "not finite"),
    ([1.0], 0.0, "not positive"),
])
def test_bins_refuse_an_empty_or_garbled_set(values, bound, message):
    with pytest.raises(OlraError, match=message):
        report.bins(values, bound)


def test_a_set_without_points_fails():
    full = report.Errors("a", "a", (1.0,), 5.0, "x", "here")
    empty = report.Errors("b", "b", (), 5.0, "x", "there")
    report.require_points([full])
    with pytest.raises(OlraError, match="no points for b"):
        report.require_points([full, empty])


def test_histogram_is_drawn_with_its_count(tmp_path):
    e = report.Errors("t", "Test set", (1.0, -6.0, 30.0), 5.0, "x", "here")
    png = report.draw(e, tmp_path)
    assert png.name == "hist_t.png" and png.read_bytes()[:4] == b"\x89PNG"
    assert report.title(e) == "Test set (3 points, 0 below and 1 above the axis)"
    assert report.title(report.Errors("u", "U", (1.0,), 5.0, "x", "h")) == "U (1 points)"


def signoff_json(build, name, checks):
    path = build / "signoff" / name / "report.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"checks": checks}))


def test_arc_errors_as_a_share_of_the_tolerance(tmp_path):
    signoff_json(tmp_path, "cells-rc", {"arcs": {"items": [
        # a delay against the slowest state: 110 against 100 ps is twice its 5 ps tolerance
        {"name": "c/tt/delay/A-Y/rise", "table_ps": 110.0, "ngspice_ps": [100.0, 90.0]},
        # a slew inside the states' span has no error; past it, the nearer end counts
        {"name": "c/tt/slew/A-Y/rise", "table_ps": 95.0, "ngspice_ps": [90.0, 100.0]},
        {"name": "c/tt/slew/A-Y/fall", "table_ps": 85.0, "ngspice_ps": [90.0, 100.0]},
        # under 40 ps the 2 ps floor sets the tolerance
        {"name": "c/tt/delay/A-Y/fall", "table_ps": 21.0, "ngspice_ps": 20.0},
        {"name": "c/tt/capacitance/A", "text": "no table"}]}})
    e = report.arc_errors(tmp_path, "cells-rc")
    assert e.values == pytest.approx((2.0, 0.0, -5.0 / 4.5, 0.5))
    assert e.bound_pct == 1.0


def test_tolerance_share_on_and_past_the_bound():
    assert report.tolerance_share(105.0, 100.0) <= 1.0
    assert report.tolerance_share(95.0, 100.0) >= -1.0
    assert report.tolerance_share(30.0, 28.0) == pytest.approx(1.0)
    assert report.tolerance_share(30.01, 28.0) > 1.0
    assert report.tolerance_share(105.01, 100.0) > 1.0
    with pytest.raises(OlraError, match="not positive"):
        report.tolerance_share(1.0, 0.0)


def test_midpoints_intrinsic_and_path_sets_keep_what_they_name(tmp_path):
    write_csv(tmp_path / "report" / "midpoints_c_tt_x.csv",
              [{"table_ps": 105.0, "ngspice_ps": 100.0}, {"table_ps": 20.0, "ngspice_ps": 21.0}])
    assert report.midpoint_errors(tmp_path).values == pytest.approx((1.0, -0.5))
    write_csv(tmp_path / "report" / "intrinsic.csv", [
        {"gated": "yes", "delivered": "yes", "self_error_pct": 1.0, "kit_error_pct": 7.0},
        {"gated": "no", "delivered": "yes", "self_error_pct": 9.0, "kit_error_pct": 9.0},
        {"gated": "yes", "delivered": "no", "self_error_pct": -12.4, "kit_error_pct": 9.0}])
    assert report.intrinsic_errors(tmp_path, "self").values == (1.0,)
    assert report.intrinsic_errors(tmp_path, "kit").values == (7.0,)
    write_csv(tmp_path / "report" / "path_stages.csv", [
        {"pin": "u0/A", "incr_error_pct": "", "slew_error_pct": 0.0},
        {"pin": "u0/X", "incr_error_pct": 1.5, "slew_error_pct": -8.0}])
    assert report.path_errors(tmp_path, "delay").values == (1.5,)
    assert report.path_errors(tmp_path, "slew").values == (-8.0,)


@pytest.mark.parametrize("checks, message", [
    (None, "missing"),
    ({"spec": {}}, "no arcs section"),
    ({"arcs": {"items": [{"name": "a", "table_ps": 1.0, "ngspice_ps": "x"}]}}, "no table and"),
    ({"arcs": {"items": [{"name": "a", "table_ps": 1.0, "ngspice_ps": 0.0}]}}, r"ngspice \[0.0\]"),
])
def test_missing_or_garbled_signoff_report_fails(tmp_path, checks, message):
    if checks is not None:
        signoff_json(tmp_path, "cells-rc", checks)
    with pytest.raises(OlraError, match=message):
        report.arc_errors(tmp_path, "cells-rc")


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "signoff" / "plain" / "report.json"
    path.parent.mkdir(parents=True)
    path.write_text("{not json")
    with pytest.raises(OlraError, match="garbled"):
        report.arc_errors(tmp_path, "plain")


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as fh:
        fh.write("# test\n")
        w = csv.DictWriter(fh, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)


def test_kit_errors_and_their_bound(tmp_path):
    write_csv(tmp_path / "signoff" / "plain" / "models" / "reference.tt.csv",
              [{"own_ps": 120, "kit_ps": 100}, {"own_ps": 80, "kit_ps": 100}])
    e = report.kit_errors(tmp_path, "plain")
    assert e.values == pytest.approx((20.0, -20.0)) and e.bound_pct == 25.0
    write_csv(tmp_path / "signoff" / "cells-c" / "models" / "reference.tt.csv",
              [{"own_ps": "x", "kit_ps": 100}])
    with pytest.raises(OlraError, match="no number in 'own_ps'"):
        report.kit_errors(tmp_path, "cells-c")


def test_wire_errors_keep_the_judged_lengths(tmp_path):
    scope = tmp_path / "scope.toml"
    scope.write_text('[pi3]\nlayers = ["met2"]\n\n[pi1]\nmet2 = 1280\n\n[elmore]\nmet2 = 453\n')
    rows = [{"model": "pi1", "layer": "met2", "length_um": 1280, "delay_error_pct": 4.0,
             "slew_error_pct": 1.0},
            {"model": "pi1", "layer": "met2", "length_um": 1281, "delay_error_pct": 9.0,
             "slew_error_pct": 9.0},
            {"model": "pi3", "layer": "met2", "length_um": 7000, "delay_error_pct": -1.0,
             "slew_error_pct": 2.0}]
    write_csv(tmp_path / "report" / "wires.csv", rows)
    assert report.wire_errors(tmp_path, "pi1", "delay", scope).values == (4.0,)
    assert report.wire_errors(tmp_path, "pi3", "slew", scope).values == (2.0,)
    assert report.wire_errors(tmp_path, "pi3", "delay", scope).bound_pct == 3.0


def test_missing_table_fails(tmp_path):
    with pytest.raises(OlraError, match="run olra wires"):
        report.wire_errors(tmp_path, "pi3", "delay")
    with pytest.raises(OlraError, match="run olra midpoints"):
        report.midpoint_errors(tmp_path)


def test_answer_lists_each_delivered_pair(tmp_path):
    row = {"variant": "rc", "corner": "tt", "cell": "inv_1", "layer": "met2", "l_d_um": 1002.44,
           "l_x_um": 7464.46, "l_s_um": 2669.09, "l_s_input_slew_ps": 50, "l_d_past": "no",
           "l_x_past": "L_cap", "l_s_past": "no", "reach_mm": 12.03}
    write_csv(tmp_path / "report" / "reach.csv", [row])
    text = "\n".join(report.answer(tmp_path))
    assert "| inv_1 | met2 | 1,002 | 7,464 | 2,669 | 12.03 | L_x past L_cap |" in text
    assert "**c, tt:** no drive distance in this build." in text


def test_answer_cites_the_drive_report():
    """The report's L_s of each cell and layer is the drive report's."""
    drive = built_rows("drive.csv")
    text = "\n".join(report.answer(BUILD))
    for r in drive:
        if r["variant"] == "rc":
            cells = f"| {r['cell']} | {r['layer']} | {float(r['l_d_um']):,.0f} |"
            assert cells in text
            line = next(ln for ln in text.splitlines() if ln.startswith(cells))
            assert line.split(" | ")[4] == f"{float(r['l_s_um']):,.0f}"


def test_release_sets_leave_ci_only_parts_out(tmp_path):
    for name in report.SIGNOFF["release"]:
        signoff_json(tmp_path, name, {"arcs": {"items": [
            {"name": "c/tt/delay/A-Y/rise", "table_ps": 101.0, "ngspice_ps": [100.0]}]}})
        write_csv(tmp_path / "signoff" / name / "models" / "reference.tt.csv",
                  [{"own_ps": 101, "kit_ps": 100}])
    write_csv(tmp_path / "report" / "intrinsic.csv", [
        {"gated": "yes", "delivered": "yes", "self_error_pct": 1.0, "kit_error_pct": 7.0}])
    names = [e.name for e in report.error_sets(tmp_path, "release")]
    assert names == ["liberty_signoff_cells-release-rc", "liberty_signoff_cells-release-c",
                     "liberty_signoff_plain-release", "kit_tables_cells-release-rc",
                     "kit_tables_cells-release-c", "kit_tables_plain-release",
                     "intrinsic_self", "intrinsic_kit"]
    # CI's set asks for the midpoint sample first, and this build has none
    with pytest.raises(OlraError, match="run olra midpoints"):
        report.error_sets(tmp_path, "ci")
    with pytest.raises(OlraError, match="build set nightly"):
        report.error_sets(tmp_path, "nightly")


def test_not_run_names_the_left_out_cells(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# rows\nolra:x  a reason\ncells-rc:liberty:y  not ours\n")
    text = "\n".join(report.not_run(tmp_path, "ci", pending))
    assert "Left out of the rc tt Liberty, so absent from its signoff and intrinsic " \
           "histograms: nand3_2, nor2_1" in text
    assert "- `olra:x`: a reason" in text and "cells-rc:liberty:y" not in text
    with pytest.raises(OlraError, match="cannot read"):
        report.not_run(tmp_path, "ci", tmp_path / "none")
