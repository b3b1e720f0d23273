"""The fan-out path's code, without the flow's build."""
from pathlib import Path

import pytest

from olra import bench
from olra.core.corner import resolve
from olra.core.errors import OlraError
from olra.timing import fanout

CASES = Path(__file__).parent / "cases" / "fanout"
REPORT = (CASES / "sta_rc.txt").read_text()
TT = resolve("tt")


def test_every_stage_inverts():
    assert [fanout.node_edge(n, "rise") for n in fanout.NODES] == ["rise", "fall", "rise", "fall"]
    assert [fanout.node_edge(n, "fall") for n in fanout.NODES] == ["fall", "rise", "fall", "rise"]


def test_verilog_holds_the_cells_of_the_deck():
    text = (fanout.STA_SCRIPT.parent / "fanout.v").read_text()
    for inst, cell, net_in, net_out in fanout.CELLS:
        pin = "Y" if cell == "inv_1" else "X"
        assert f"sky130_fd_sc_hd__{cell} {inst} (.A({net_in}), .{pin}({net_out}));" in text
    assert sum(1 for c in fanout.CELLS if c[2] == "out1") == 6


def test_report_is_read_end_by_end():
    got = fanout.read_report(REPORT, "test")
    assert got["out1"]["rise"] == {"arrival": pytest.approx(0.154574e-9, rel=1e-9),
                                   "slew": pytest.approx(0.173517e-9, rel=1e-9), "edge": "fall"}
    assert got["out1"]["fall"]["arrival"] == pytest.approx(0.332508e-9, rel=1e-9)
    assert got["out"]["rise"]["arrival"] == pytest.approx(0.286363e-9, rel=1e-9)
    assert got["out"]["fall"] == {"arrival": pytest.approx(0.448995e-9, rel=1e-9),
                                  "slew": pytest.approx(0.024688e-9, rel=1e-9), "edge": "rise"}


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("@olra end out\n", "@olra end out1\n"), "end out1 reported twice"),
    (lambda t: t.split("@olra end out\n")[0], "no path to out"),
    (lambda t: t.replace("uend/A", "uzz/A"), "the rise path to out misses uend/A"),
    (lambda t: t.replace(" time 1ns", " time 1xs"), "no time unit"),
    (lambda t: t.replace("0.154574 v u1/Y", "0.15o574 v u1/Y"), "unparsed line"),
    (lambda t: t.replace("0.448995 ^ out (out)", "0.448995 v out (out)"),
     "the fall path reaches out on its fall edge, not its rise edge"),
    (lambda t: t.replace("0.050000    0.000000    0.000000 ^ in (in)",
                         "0.060000    0.000000    0.000000 ^ in (in)"),
     "rise: the input slew at in is 60 ps, not 50 ps"),
])
def test_garbled_report_fails(change, message):
    text = change(REPORT)
    assert text != REPORT
    with pytest.raises(OlraError, match=message):
        fanout.read_report(text, "test")


def deck_values(**change):
    """The deck's figures of a run whose nodes all settle: in rise then fall."""
    v = {}
    for k, edge in enumerate(fanout.EDGES, 1):
        for j, node in enumerate(fanout.NODES):
            v[f"s{k}_{node}"] = 50e-12 if node == "in" else 100e-12
            if node != "in":
                v[f"a{k}_{node}"] = 100e-12 * j
                v[f"v{k}_{node}"] = 1.8 if fanout.node_edge(node, edge) == "rise" else 0.0
    v.update(change)
    return v


def test_read_values_of_the_deck():
    got = fanout.read_values(deck_values(), TT, "test")
    assert got["rise"]["out"]["arrival"] == pytest.approx(300e-12)
    assert got["fall"]["in"]["slew"] == pytest.approx(50e-12 / TT.thresholds.derate)
    assert set(fanout._names()) == set(deck_values())


@pytest.mark.parametrize("change, message", [
    ({"v1_out1": 1.8}, "out1 at 1.8 V at the end of the rise window, not within 0.2 % of 0 V"),
    ({"v2_out": 0.9}, "out at 0.9 V at the end of the fall window"),
    ({"v2_n2": 1.8 * 0.002 * 1.01}, "n2 at"),
    ({"a1_n2": -1e-12}, "n2 rise arrival is -1e-12"),
    ({"a2_out1": float("nan")}, "out1 fall arrival is nan"),
    ({"s1_in": 50.1e-12}, "rise: the input slew at in is 50.1 ps, not 50 ps"),
])
def test_unsettled_or_bad_deck_figures_fail(change, message):
    with pytest.raises(OlraError, match=message):
        fanout.read_values(deck_values(**change), TT, "test")


def test_a_node_just_inside_the_settled_band_holds():
    fanout.read_values(deck_values(v2_n2=1.8 * 0.002 * 0.99), TT, "test")


def test_deck_measures_each_node_on_its_own_edge():
    lines = fanout._meas(TT, TT.thresholds.ramp(fanout.INPUT_SLEW))
    arrival = {ln.split()[2]: ln for ln in lines if ln.split()[2].startswith("a")}
    assert "TRIG v(in) VAL=0.9 RISE=1 TARG v(out1) VAL=0.9 FALL=1" in arrival["a1_out1"]
    assert "TRIG v(in) VAL=0.9 RISE=1 TARG v(out) VAL=0.9 FALL=1" in arrival["a1_out"]
    assert "TRIG v(in) VAL=0.9 FALL=1 TARG v(n2) VAL=0.9 FALL=1" in arrival["a2_n2"]


def rows_text(errors, corner="tt"):
    lines = ["# test", "variant,end,edge,error_pct,corner"]
    for (variant, end, edge), e in errors.items():
        lines.append(f"{variant},{end},{edge},{e},{corner}")
    return "\n".join(lines) + "\n"


def full(variant="rc", **change):
    out = {(variant, end, edge): 1.0 for end in fanout.ENDS for edge in fanout.EDGES}
    out.update(change)
    return out


def write(tmp_path, errors, corner="tt"):
    (tmp_path / "report").mkdir(parents=True, exist_ok=True)
    (tmp_path / "report" / fanout.REPORT).write_text(rows_text(errors, corner))
    return tmp_path


@pytest.fixture
def all_variants():
    errors = {}
    for v in fanout.variants():
        errors.update(full(v))
    return errors


@pytest.mark.parametrize("a, b, worst", [(-12.5, 3.0, 12.5), (3.0, -12.5, 12.5),
                                         (10.01, 9.99, 10.01), (9.99, 10.01, 10.01)])
def test_figure_is_the_worst_end_and_edge(tmp_path, all_variants, a, b, worst):
    all_variants[("c", "out1", "rise")] = a
    all_variants[("c", "out", "fall")] = b
    got = fanout.figures(write(tmp_path, all_variants))
    assert got["path_fanout_c"] == pytest.approx(worst)
    assert got["path_fanout_rc"] == got["path_fanout_plain"] == pytest.approx(1.0)


def test_a_variant_without_every_row_fails(tmp_path, all_variants):
    del all_variants[("plain", "out", "rise")]
    with pytest.raises(OlraError, match="plain has no row of out rise"):
        fanout.figures(write(tmp_path, all_variants))


@pytest.mark.parametrize("value, message", [("", "has no error"), ("nan", "is nan or twice"),
                                            ("x", "has no error")])
def test_garbled_figure_fails(tmp_path, all_variants, value, message):
    all_variants[("rc", "out1", "fall")] = value
    with pytest.raises(OlraError, match=message):
        fanout.figures(write(tmp_path, all_variants))


def test_an_unknown_end_fails(tmp_path, all_variants):
    all_variants[("rc", "n2", "fall")] = 1.0
    with pytest.raises(OlraError, match="a row of end n2"):
        fanout.figures(write(tmp_path, all_variants))


def test_missing_report_fails(tmp_path):
    with pytest.raises(OlraError):
        fanout.figures(tmp_path)


def test_figure_at_another_corner_fails(tmp_path, all_variants, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(OlraError, match="SIGNOFF_CORNER is tt; the fan-out path ran at ss"):
        fanout.figures(write(tmp_path, all_variants, corner="ss"))


def test_bench_prints_a_figure_a_variant(tmp_path, all_variants, monkeypatch, capsys):
    all_variants[("rc", "out1", "rise")] = 22.1748
    write(tmp_path / "build", all_variants)
    monkeypatch.chdir(tmp_path)
    assert bench.main(["fanout"]) == 0
    out = capsys.readouterr().out.split("\n")
    assert "path_fanout_rc = 22.1748" in out
    assert {line.split(" = ")[0] for line in out if line} == {
        f"path_fanout_{v}" for v in fanout.variants()}


def test_variants_are_the_delivered_pairs(tmp_path):
    listed = tmp_path / "delivered.toml"
    listed.write_text('[[pair]]\nvariant = "c"\ncorner = "tt"\n\n'
                      '[[pair]]\nvariant = "rc"\ncorner = "ss"\n')
    assert fanout.variants(listed) == ["c"]


def test_a_pair_without_inv_1_fails(tmp_path):
    listed = tmp_path / "delivered.toml"
    listed.write_text('[[pair]]\nvariant = "rc"\ncorner = "tt"\nleft_out = ["inv_1"]\n')
    with pytest.raises(OlraError, match="rc/tt leaves inv_1 out"):
        fanout.variants(listed)


def test_another_corner_is_refused(tmp_path):
    with pytest.raises(OlraError, match="timed at tt, not ss"):
        fanout.run(tmp_path, resolve("ss"))
