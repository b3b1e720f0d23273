"""The buffered met2 path's code, without the flow's build."""
import re
from pathlib import Path

import pytest

from olra.core import kit
from olra.core.corner import resolve
from olra.core.errors import OlraError
from olra.timing import path, path_design, path_spice, path_sta
from olra.wires import rctree, reduce, scope, spef

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "path"
REPORT = (CASES / "sta_pi3.txt").read_text()
TREE = rctree.uniform(892.795, 77.9806e-15, name="met2_1000um")
LENGTH = 1000.0
PINS = ["u0/A", "u0/X", "u1/A", "u1/X", "u2/A", "u2/X", "u3/A", "u3/X", "u4/A"]


def test_pins_run_from_the_driver_input_to_the_receiver_input():
    got = path_design.pins(resolve("tt"))
    assert [p.name for p in got] == PINS
    assert got[0].node == "in" and got[1].node == "n1_n0" and got[-1].node == "n4_n100"
    # every stage up to u4/A is positive unate: each pin takes the input's edge
    assert all(p.edge == {"rise": "rise", "fall": "fall"} for p in got)


def test_verilog_holds_the_stages_in_order():
    text = (ROOT / "sta" / "path.v").read_text()
    found = re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+(u\d)\s*\(\.A\((\w+)\),\s*\.[XY]\((\w+)\)\);",
                       text, re.M)
    assert found == [(kit.full_name(s.cell), s.inst, s.net_in, s.net_out) for s in path_design.STAGES]


def test_spef_holds_four_nets_of_the_route():
    nets = spef.read_spef(path_sta.spef_text(TREE, "pi3", "test", LENGTH, resolve("tt")))
    assert sorted(nets) == list(path_design.NETS)
    drivers = {"n1": "u0:X", "n2": "u1:X", "n3": "u2:X", "n4": "u3:X"}
    loads = {"n1": "u1:A", "n2": "u2:A", "n3": "u3:A", "n4": "u4:A"}
    for name, net in nets.items():
        assert net.pins == {drivers[name]: "O", loads[name]: "I"}
        assert net.total_c == pytest.approx(TREE.c_total(), rel=1e-9)
        back = rctree.RCTree(drivers[name], net.resistors, net.caps)
        load = rctree.chain_load(TREE)
        assert back.r_path(loads[name]) == pytest.approx(TREE.r_path(load), rel=1e-9)
        assert back.elmore(loads[name]) == pytest.approx(TREE.elmore(load), rel=1e-9)


def scope_file(tmp_path, pi1_met2):
    p = tmp_path / "scope.toml"
    p.write_text('[pi3]\nlayers = ["met2"]\n\n[pi1]\nmet2 = %d\n\n[elmore]\nmet2 = 453\n'
                 % pi1_met2)
    return p


def test_spef_refuses_a_model_past_its_stated_length(tmp_path):
    for pair in scope.pairs():
        if pair.layer != path_design.LAYER or pair.greatest_um is None:
            continue
        # at its stated length the net is written; 1 um past it the net is refused
        assert "*D_NET n1" in path_sta.spef_text(TREE, pair.model, "test", pair.greatest_um, resolve("tt"))
        with pytest.raises(OlraError, match=rf"{pair.model} on met2 is judged and written up to "
                                            rf"{pair.greatest_um:g} um \(olra/wires_scope.toml\), "
                                            rf"not {pair.greatest_um + 1:g} um"):
            path_sta.spef_text(TREE, pair.model, "test", pair.greatest_um + 1, resolve("tt"))
    with pytest.raises(OlraError, match=r"up to 999 um \(.*scope.toml\), not 1000 um"):
        path_sta.spef_text(TREE, "pi1", "test", LENGTH, resolve("tt"), scope_file(tmp_path, 999))
    assert "*D_NET n4" in path_sta.spef_text(TREE, "pi1", "test", LENGTH, resolve("tt"), scope_file(tmp_path, 1000))


def test_not_timed_follows_the_wire_scope():
    assert path_sta.not_timed("pi3", 1e6) is None
    for pair in scope.pairs():
        if pair.layer == path_design.LAYER and pair.greatest_um is not None:
            assert path_sta.not_timed(pair.model, pair.greatest_um) is None
            assert f"{pair.greatest_um:g} um" in path_sta.not_timed(pair.model, pair.greatest_um + 1)


def test_report_is_read_pin_by_pin():
    got = path_sta.parse_report(REPORT, path_design.pins(resolve("tt")), "test")
    assert list(got["rise"]) == PINS and list(got["fall"]) == PINS
    assert got["rise"]["u4/A"]["arrival"] == pytest.approx(0.950988e-9, rel=1e-9)
    assert got["rise"]["u1/X"]["slew"] == pytest.approx(0.130873e-9, rel=1e-9)
    assert got["fall"]["u4/A"]["arrival"] == pytest.approx(0.928351e-9, rel=1e-9)
    assert got["fall"]["u4/A"]["edge"] == "fall"


def test_wire_caps_are_read_from_report_net():
    caps = path_sta.parse_wire_caps(REPORT, "test")
    assert caps == {n: pytest.approx(77.981e-15, rel=1e-9) for n in path_design.NETS}
    path_sta.check_wire_c(caps, TREE, "test")


def test_wire_c_off_by_a_factor_fails():
    with pytest.raises(OlraError, match="wire C on n1"):
        path_sta.check_wire_c({"n1": TREE.c_total() * 2}, TREE, "test")
    with pytest.raises(OlraError, match="wire C on n2"):
        path_sta.check_wire_c({"n2": TREE.c_total() / 1000}, TREE, "test")


def swapped(text, pin, new):
    old = "v" if new == "^" else "^"
    out = text.replace(f" {old} {pin} ", f" {new} {pin} ", 1)
    assert out != text
    return out


def test_report_with_another_input_slew_fails():
    text = REPORT.replace("0.050000    0.000000    0.000000 ^ u0/A", "0.060000    0.000000    0.000000 ^ u0/A")
    with pytest.raises(OlraError, match="rise: the input slew at u0 is 60 ps, not 50 ps"):
        path_sta.parse_report(text, path_design.pins(resolve("tt")), "test")


def test_report_with_a_swapped_receiver_edge_fails():
    with pytest.raises(OlraError, match="reaches u4/A on its fall edge, not its rise edge"):
        path_sta.parse_report(swapped(REPORT, "u4/A", "v"), path_design.pins(resolve("tt")), "test")


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("u3/A", "u9/A"), "does not reach u3/A"),
    (lambda t: t.replace(" time 1ns", " time 1xs"), "no time unit"),
    (lambda t: t.replace("0.950988 ^ u4/A", "0.95o988 ^ u4/A"), "unparsed line"),
    (lambda t: t.replace("@olra edge fall", "@olra edge rise"), "reported twice"),
    (lambda t: t.split("@olra edge fall")[0], "no fall path"),
    (lambda t: t.replace("capacitance 1pF", "capacitance 1xF"), "no capacitance unit"),
    (lambda t: t.replace("@olra net n3", "@olra net n9"), "no wire capacitance of n3"),
])
def test_garbled_report_fails(change, message):
    text = change(REPORT)
    with pytest.raises(OlraError, match=message):
        path_sta.parse_report(text, path_design.pins(resolve("tt")), "test")
        path_sta.parse_wire_caps(text, "test")


def timed(rise_ps, fall_ps, receiver_edge=None):
    """A result of either tool: u0/A at 0, u4/A at the given delays."""
    out = {}
    for edge, d in (("rise", rise_ps), ("fall", fall_ps)):
        out[edge] = {}
        for k, p in enumerate(path_design.pins(resolve("tt"))):
            e = p.edge[edge]
            if p.name == "u4/A" and receiver_edge:
                e = receiver_edge[edge]
            out[edge][p.name] = {"arrival": d * 1e-12 * k / 8, "slew": 100e-12, "edge": e}
    return out


def test_compare_gives_each_edge_its_error():
    rows = path.compare(timed(1100, 900), timed(1000, 1000), resolve("tt"))
    assert [(r["edge"], round(r["error_pct"], 9)) for r in rows] == [("rise", 10.0),
                                                                    ("fall", -10.0)]
    assert rows[0]["sta_ps"] == pytest.approx(1100) and rows[0]["ngspice_ps"] == pytest.approx(1000)


def test_compare_catches_a_swapped_receiver_edge():
    swap = {"rise": "fall", "fall": "rise"}
    # equal delays: only the edge tells them apart
    with pytest.raises(OlraError, match="OpenSTA's path reaches u4/A on its fall edge, "
                                        "ngspice's on its rise edge"):
        path.compare(timed(1000, 1000, swap), timed(1000, 1000), resolve("tt"))
    with pytest.raises(OlraError, match="u4/A on its rise edge in OpenSTA, its fall edge"):
        path.stage_rows(timed(1000, 1000), timed(1000, 1000, swap), resolve("tt"))


def test_stage_rows_add_up_to_the_path():
    rows = path.stage_rows(timed(1100, 900), timed(1000, 1000), resolve("tt"))
    rise = [r for r in rows if r["edge"] == "rise"]
    assert [r["pin"] for r in rise] == PINS
    assert sum(r["sta_incr_ps"] for r in rise[1:]) == pytest.approx(1100)
    assert sum(r["ngspice_incr_ps"] for r in rise[1:]) == pytest.approx(1000)
    assert rise[1]["incr_error_pct"] == pytest.approx(10.0)


def test_sdf_read_back_bound():
    base = timed(1000, 1000)
    inside = timed(1000 * (1 + 0.99e-3), 1000 * (1 - 0.99e-3))
    assert path_sta.check_sdf(base, inside, "test", resolve("tt")) == [pytest.approx(0.099), pytest.approx(-0.099)]
    with pytest.raises(OlraError, match="the read-back SDF times the rise path"):
        path_sta.check_sdf(base, timed(1000 * (1 + 1.01e-3), 1000), "test", resolve("tt"))
    with pytest.raises(OlraError, match="the read-back SDF times the fall path"):
        path_sta.check_sdf(base, timed(1000, 1000 * (1 - 1.01e-3)), "test", resolve("tt"))


def report(tmp_path, rows, corner="tt"):
    folder = tmp_path / "report"
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["# test", "edge,library,model,judged,error_pct,corner"]
    lines += [f"{e},olra_rc,pi3,{j},{x},{corner}" for e, j, x in rows]
    (folder / path.REPORT).write_text("\n".join(lines) + "\n")
    return tmp_path


@pytest.mark.parametrize("rise, fall, worst", [(-2.0, 5.5, 5.5), (5.5, -2.0, 5.5),
                                               (-7.0, 3.0, 7.0), (3.0, -7.0, 7.0)])
def test_figure_is_the_worse_edge(tmp_path, rise, fall, worst):
    build = report(tmp_path, [("rise", "yes", rise), ("fall", "yes", fall),
                              ("rise", "no", 50.0)])
    assert path.figure(build) == pytest.approx(worst)


@pytest.mark.parametrize("rows, message", [
    ([("rise", "yes", 1.0)], "no judged row of input fall"),
    ([("rise", "yes", 1.0), ("fall", "yes", "x")], "has no error"),
    ([("rise", "yes", 1.0), ("fall", "yes", "nan")], "twice"),
    ([("rise", "yes", 1.0), ("rise", "yes", 2.0), ("fall", "yes", 1.0)], "twice"),
    ([], "no row"),
])
def test_garbled_figure_fails(tmp_path, rows, message):
    with pytest.raises(OlraError, match=message):
        path.figure(report(tmp_path, rows))


def test_missing_report_fails(tmp_path):
    with pytest.raises(OlraError, match="path.csv"):
        path.figure(tmp_path)


def test_figure_at_another_corner_fails(tmp_path, monkeypatch):
    build = report(tmp_path, [("rise", "yes", 1.0), ("fall", "yes", 2.0)])
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    with pytest.raises(OlraError, match="SIGNOFF_CORNER is ss; the path ran at"):
        path.figure(build)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert path.figure(build) == pytest.approx(2.0)


def test_bench_prints_the_figure(tmp_path, monkeypatch, capsys):
    from olra import bench
    report(tmp_path / "build", [("rise", "yes", -2.5), ("fall", "yes", 4.25)])
    monkeypatch.chdir(tmp_path)
    assert bench.main(["path"]) == 0
    assert capsys.readouterr().out == "path_met2 = 4.2500\n"


def liberty_without(tmp_path, cell, variant="rc"):
    """A copy of the committed Liberty sample of a variant without one cell group."""
    text = (ROOT / "lib" / variant / "olra_tt.lib").read_text()
    start = text.index(f'    cell ("{kit.full_name(cell)}")')
    end = text.index('    cell ("', start + 10)
    out = tmp_path / "lib" / variant / "olra_tt.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text[:start] + text[end:])
    return out


def delivered_list(tmp_path, rc_left_out=()):
    p = tmp_path / "delivered.toml"
    p.write_text('[[pair]]\nvariant = "rc"\ncorner = "tt"\nleft_out = [%s]\n\n'
                 '[[pair]]\nvariant = "c"\ncorner = "tt"\n'
                 % ", ".join(f'"{c}"' for c in rc_left_out))
    return p


def sample_libraries(tmp_path):
    for v in ("rc", "c"):
        out = tmp_path / "lib" / v / "olra_tt.lib"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text((ROOT / "lib" / v / "olra_tt.lib").read_text())


def test_variant_is_rc_first_then_c(tmp_path):
    sample_libraries(tmp_path)
    assert path_design.variant(tmp_path, resolve("tt"), delivered_list(tmp_path)) == "rc"
    assert path_design.variant(tmp_path, resolve("tt"), delivered_list(tmp_path, ["buf_8"])) == "c"


def test_variant_skips_a_liberty_without_a_path_cell(tmp_path):
    sample_libraries(tmp_path)
    liberty_without(tmp_path, "buf_8")
    assert path_design.missing_arcs(tmp_path / "lib" / "rc" / "olra_tt.lib", resolve("tt")) == ["buf_8/A->X"]
    assert path_design.variant(tmp_path, resolve("tt"), delivered_list(tmp_path)) == "c"


def test_no_variant_fails(tmp_path):
    sample_libraries(tmp_path)
    liberty_without(tmp_path, "clkbuf_4", "c")
    with pytest.raises(OlraError, match="rc: leaves inv_1 out; c: .*lacks clkbuf_4/A->X"):
        path_design.variant(tmp_path, resolve("tt"), delivered_list(tmp_path, ["inv_1"]))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(OlraError, match="no Liberty"):
        path_design.variant(tmp_path, resolve("tt"), delivered_list(tmp_path))


def test_time_path_needs_one_source_and_its_files(tmp_path):
    lib = ROOT / "lib" / "rc" / "olra_tt.lib"
    with pytest.raises(OlraError, match="one of a SPEF and an SDF"):
        path_sta.time_path(lib, tmp_path, spef_path=tmp_path / "a", sdf_in=tmp_path / "b", corner=resolve("tt"))
    with pytest.raises(OlraError, match="missing SPEF"):
        path_sta.time_path(lib, tmp_path, spef_path=tmp_path / "none.spef", sdf_out=tmp_path / "o", corner=resolve("tt"))
    with pytest.raises(OlraError, match="missing SDF"):
        path_sta.time_path(lib, tmp_path, sdf_in=tmp_path / "none.sdf", corner=resolve("tt"))
    with pytest.raises(OlraError, match="missing Liberty"):
        path_sta.time_path(tmp_path / "none.lib", tmp_path, sdf_in=lib, corner=resolve("tt"))


def values(settled=True, slew=30e-12, input_slew=50e-12, receiver_fall_rail=0.0):
    """A deck's measurements: every pin 100 ps after the one before, settled at its rail."""
    pins = path_design.pins(resolve("tt"))
    out = {}
    for k, edge in ((1, "rise"), (2, "fall")):
        for j, p in enumerate(pins):
            out[f"v{k}_{j}"] = 1.8 if edge == "rise" else 0.0
            out[f"s{k}_{j}"] = input_slew if j == 0 else slew
            if j:
                out[f"a{k}_{j}"] = 100e-12 * j
    out["v2_8"] = receiver_fall_rail
    if not settled:
        out["v2_8"] = 0.01
    return out


def thresholds():
    from olra.core.measure import Thresholds
    return Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)


def test_read_values_of_the_deck():
    got = path_spice.read_values(values(), path_design.pins(resolve("tt")), 1.8, thresholds(), "test")
    assert got["fall"]["u4/A"]["arrival"] == pytest.approx(800e-12)
    assert got["rise"]["u0/A"]["arrival"] == 0.0
    assert got["rise"]["u1/A"]["slew"] == pytest.approx(30e-12)


def test_deck_at_another_input_slew_fails():
    with pytest.raises(OlraError, match="rise: the input slew at u0 is 50.06 ps, not 50 ps"):
        path_spice.read_values(values(input_slew=50.06e-12), path_design.pins(resolve("tt")), 1.8, thresholds(), "test")
    got = path_spice.read_values(values(input_slew=50.04e-12), path_design.pins(resolve("tt")), 1.8, thresholds(), "test")
    assert got["rise"]["u0/A"]["slew"] == pytest.approx(50.04e-12)


def test_a_deck_whose_receiver_settles_high_after_a_falling_input_is_caught():
    """The deck's edge at each pin is the rail it settles to, so a swapped receiver edge in
    ngspice reaches the comparison."""
    spice = path_spice.read_values(values(receiver_fall_rail=1.8), path_design.pins(resolve("tt")), 1.8, thresholds(),
                             "test")
    assert spice["fall"]["u4/A"]["edge"] == "rise"
    sta = path_spice.read_values(values(), path_design.pins(resolve("tt")), 1.8, thresholds(), "test")
    with pytest.raises(OlraError, match="input fall: OpenSTA's path reaches u4/A on its fall "
                                        "edge, ngspice's on its rise edge"):
        path.compare(sta, spice, resolve("tt"))


def test_unsettled_or_negative_deck_figures_fail():
    with pytest.raises(OlraError, match="u4/A at 0.01 V, not within 0.2 % of a rail"):
        path_spice.read_values(values(settled=False), path_design.pins(resolve("tt")), 1.8, thresholds(), "test")
    bad = values()
    bad["a1_3"] = -1e-12
    with pytest.raises(OlraError, match="u1/X rise arrival is -1e-12"):
        path_spice.read_values(bad, path_design.pins(resolve("tt")), 1.8, thresholds(), "test")
    with pytest.raises(OlraError, match="slew is 0"):
        path_spice.read_values(values(slew=0.0), path_design.pins(resolve("tt")), 1.8, thresholds(), "test")


def test_unknown_calculator_fails(tmp_path):
    with pytest.raises(OlraError, match="delay calculator lumped is not one of"):
        path_sta.time_path(ROOT / "lib" / "rc" / "olra_tt.lib", tmp_path, sdf_in=tmp_path / "x",
                       calculator="lumped", corner=resolve("tt"))


def test_configurations_gate_one_and_report_the_rest():
    got = path.configurations("rc")
    assert got[0] == ("olra_rc", "elmore", "dmp_ceff_elmore")
    assert ("olra_rc", "pi3", "dmp_ceff_elmore") in got and ("olra_rc", "pi3", "arnoldi") in got
    assert ("kit", "pi3", "dmp_ceff_elmore") in got
    assert len(got) == len(set(got)) == 5


def test_clear_removes_the_last_runs_files(tmp_path):
    stale = [tmp_path / "sdf" / "path-olra_c-pi1-arnoldi.sdf",
             tmp_path / "spef" / "path" / "elmore.spef",
             tmp_path / "report" / path.REPORT, tmp_path / "report" / path.STAGE_REPORT]
    kept = [tmp_path / "sdf" / "other.sdf", tmp_path / "spef" / "pi1" / "met2_30um.spef"]
    for f in stale + kept:
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text("x")
    path.clear(tmp_path)
    assert [f.exists() for f in stale] == [False] * 4
    assert [f.exists() for f in kept] == [True] * 2
