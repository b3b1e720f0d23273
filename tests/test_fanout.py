"""The fan-out bench's code, without the flow's build."""
from pathlib import Path

import pytest

from olra import bench
from olra.core.corner import resolve
from olra.core.errors import OlraError
from olra.timing import fanout

CASES = Path(__file__).parent / "cases" / "fanout"
REPORT = (CASES / "sta_rc.txt").read_text()
TT = resolve("tt")
FANOUT, FO4, CHAIN = fanout.FANOUT, fanout.FO4_CHAIN, fanout.FANOUT_CHAIN
CHAINS = (FO4, CHAIN)


def test_every_stage_inverts():
    assert [fanout.node_edge(FANOUT, n, "rise") for n in FANOUT.nodes] == [
        "rise", "fall", "rise", "fall"]
    assert [fanout.node_edge(FANOUT, n, "fall") for n in FANOUT.nodes] == [
        "fall", "rise", "fall", "rise"]
    assert fanout.node_edge(FO4, "n6", "rise") == "rise"
    assert fanout.node_edge(CHAIN, "n4", "fall") == "fall"


@pytest.mark.parametrize("netlist", fanout.NETLISTS.values(), ids=fanout.NETLISTS)
def test_verilog_holds_the_cells_of_the_deck(netlist):
    text = (fanout.STA_SCRIPT.parent / f"{netlist.name}.v").read_text()
    assert f"module {netlist.name} (" in text
    for inst, cell, net_in, net_out in netlist.cells:
        pin = "Y" if cell == "inv_1" else "X"
        assert f"sky130_fd_sc_hd__{cell} {inst} (.A({net_in}), .{pin}({net_out}));" in text
    assert text.count("sky130_fd_sc_hd__") == len(netlist.cells)


@pytest.mark.parametrize("netlist, stages, side, sides", [(FO4, 6, "inv_1", 3),
                                                          (CHAIN, 4, "buf_8", 5)])
def test_each_stage_net_holds_its_side_pins_and_the_next_stage(netlist, stages, side, sides):
    held = {}
    for inst, cell, net_in, _ in netlist.cells:
        held.setdefault(net_in, []).append((inst, cell))
    for s in range(1, stages + 1):
        after = f"u{s + 1}" if s < stages else "uend"
        assert sorted(held[f"n{s}"]) == sorted(
            [(after, "inv_1")] + [(f"l{s}_{k}", side) for k in range(1, sides + 1)])
    assert held["in"] == [("u1", "inv_1")]
    assert held["nend"] == [("uload", "inv_1")]
    assert netlist.ends["uend/A"].node == f"n{stages}"


def test_report_is_read_end_by_end():
    got = fanout.read_report(FANOUT, REPORT, "test")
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
        fanout.read_report(FANOUT, text, "test")


def chain_report(netlist):
    return (CASES / f"sta_{netlist.name}_rc.txt").read_text()


@pytest.mark.parametrize("netlist, rise, fall", [(FO4, 0.520692e-9, 0.545021e-9),
                                                 (CHAIN, 1.103050e-9, 1.185822e-9)],
                         ids=["fo4_chain", "fanout_chain"])
def test_chain_report_is_read_at_uend_a(netlist, rise, fall):
    got = fanout.read_report(netlist, chain_report(netlist), "test")
    assert set(got) == {"uend/A"}
    assert got["uend/A"]["rise"]["arrival"] == pytest.approx(rise, rel=1e-9)
    assert got["uend/A"]["rise"]["edge"] == "rise"
    assert got["uend/A"]["fall"]["arrival"] == pytest.approx(fall, rel=1e-9)
    assert got["uend/A"]["fall"]["edge"] == "fall"


@pytest.mark.parametrize("netlist", CHAINS, ids=["fo4_chain", "fanout_chain"])
@pytest.mark.parametrize("change, message", [
    (lambda t: t.split("@olra edge fall\n")[0], "the fall path to out misses"),
    (lambda t: t.replace(" uend/A ", " uzz/A "), "the rise path to out misses uend/A"),
    (lambda t: t.replace(" u3/Y ", " u3/Q "), "the rise path to out misses u3/Y"),
    (lambda t: t.replace("@olra end out\n", "@olra end out1\n"), "no path to out"),
    (lambda t: t.replace(" ^ uend/A ", " v uend/A ", 1),
     "the rise path reaches uend/A on its fall edge, not its rise edge"),
])
def test_garbled_chain_report_fails(netlist, change, message):
    text = change(chain_report(netlist))
    assert text != chain_report(netlist)
    with pytest.raises(OlraError, match=message):
        fanout.read_report(netlist, text, "test")


def deck_values(netlist=FANOUT, **change):
    """The deck's figures of a run whose nodes all settle: in rise then fall."""
    v = {}
    for k, edge in enumerate(fanout.EDGES, 1):
        for j, node in enumerate(netlist.nodes):
            v[f"s{k}_{node}"] = 50e-12 if node == "in" else 100e-12
            if node != "in":
                v[f"a{k}_{node}"] = 100e-12 * j
                v[f"v{k}_{node}"] = 1.8 if fanout.node_edge(netlist, node, edge) == "rise" else 0.0
    v.update(change)
    return v


def test_read_values_of_the_deck():
    got = fanout.read_values(FANOUT, deck_values(), TT, "test")
    assert got["rise"]["out"]["arrival"] == pytest.approx(300e-12)
    assert got["fall"]["in"]["slew"] == pytest.approx(50e-12 / TT.thresholds.derate)
    assert set(fanout._names(FANOUT)) == set(deck_values())


@pytest.mark.parametrize("netlist", CHAINS, ids=["fo4_chain", "fanout_chain"])
def test_read_values_of_a_chain_deck(netlist):
    got = fanout.read_values(netlist, deck_values(netlist), TT, "test")
    stages = len(netlist.nodes) - 3
    assert got["fall"][f"n{stages}"]["arrival"] == pytest.approx(100e-12 * stages)
    assert set(fanout._names(netlist)) == set(deck_values(netlist))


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
        fanout.read_values(FANOUT, deck_values(**change), TT, "test")


def test_a_node_just_inside_the_settled_band_holds():
    fanout.read_values(FANOUT, deck_values(v2_n2=1.8 * 0.002 * 0.99), TT, "test")


@pytest.mark.parametrize("share, holds", [(0.99, True), (1.01, False)])
def test_the_fan_out_chain_just_inside_and_just_past_the_settled_band(share, holds):
    """n4 rises on the rising input and must be within the band of 1.8 V at the end of the
    fan-out chain's own (longer) window, which is where the deck reads it."""
    values = deck_values(CHAIN, v1_n4=1.8 * (1 - 0.002 * share))
    if holds:
        fanout.read_values(CHAIN, values, TT, "test")
    else:
        with pytest.raises(OlraError, match="n4 at 1.796 V at the end of the rise window"):
            fanout.read_values(CHAIN, values, TT, "test")


@pytest.mark.parametrize("netlist", fanout.NETLISTS.values(), ids=fanout.NETLISTS)
def test_deck_reads_each_node_at_the_end_of_its_own_window(netlist):
    ramp = TT.thresholds.ramp(fanout.INPUT_SLEW)
    lines = fanout._meas(netlist, TT, ramp)
    ends = {ln.split()[2]: float(ln.split("AT=")[1]) for ln in lines if " FIND " in ln}
    for k in (1, 2):
        want = fanout.T_DELAY + k * (ramp + netlist.window)
        assert [ends[f"v{k}_{n}"] for n in netlist.nodes[1:]] == pytest.approx(
            [want] * (len(netlist.nodes) - 1), rel=1e-8)
    assert CHAIN.window > FANOUT.window


def test_deck_measures_each_node_on_its_own_edge():
    lines = fanout._meas(FANOUT, TT, TT.thresholds.ramp(fanout.INPUT_SLEW))
    arrival = {ln.split()[2]: ln for ln in lines if ln.split()[2].startswith("a")}
    assert "TRIG v(in) VAL=0.9 RISE=1 TARG v(out1) VAL=0.9 FALL=1" in arrival["a1_out1"]
    assert "TRIG v(in) VAL=0.9 RISE=1 TARG v(out) VAL=0.9 FALL=1" in arrival["a1_out"]
    assert "TRIG v(in) VAL=0.9 FALL=1 TARG v(n2) VAL=0.9 FALL=1" in arrival["a2_n2"]


@pytest.mark.parametrize("netlist, last", [(FO4, "n6"), (CHAIN, "n4")],
                         ids=["fo4_chain", "fanout_chain"])
def test_chain_deck_measures_each_node_on_its_own_edge(netlist, last):
    lines = fanout._meas(netlist, TT, TT.thresholds.ramp(fanout.INPUT_SLEW))
    arrival = {ln.split()[2]: ln for ln in lines if ln.split()[2].startswith("a")}
    slew = {ln.split()[2]: ln for ln in lines if ln.split()[2].startswith("s")}
    assert "TRIG v(in) VAL=0.9 RISE=1 TARG v(n1) VAL=0.9 FALL=1" in arrival["a1_n1"]
    assert "TRIG v(in) VAL=0.9 RISE=1 TARG v(n2) VAL=0.9 RISE=1" in arrival["a1_n2"]
    assert f"TRIG v(in) VAL=0.9 RISE=1 TARG v({last}) VAL=0.9 RISE=1" in arrival[f"a1_{last}"]
    assert f"TRIG v(in) VAL=0.9 FALL=1 TARG v({last}) VAL=0.9 FALL=1" in arrival[f"a2_{last}"]
    assert "TRIG v(in) VAL=0.9 FALL=1 TARG v(nend) VAL=0.9 RISE=1" in arrival["a2_nend"]
    assert f"TRIG v({last}) VAL=0.36 RISE=1 TARG v({last}) VAL=1.44 RISE=1" in slew[f"s1_{last}"]
    assert f"TRIG v({last}) VAL=1.44 FALL=1 TARG v({last}) VAL=0.36 FALL=1" in slew[f"s2_{last}"]


def test_chain_deck_holds_its_cells(tmp_path):
    text = fanout.deck(CHAIN, tmp_path, "plain", TT)
    assert text.count("sky130_fd_sc_hd__buf_8\n") == 20
    assert "Xuend n4 vgnd vgnd vpwr vpwr nend sky130_fd_sc_hd__inv_1" in text
    assert f"win={CHAIN.window:.9g}" in text


def rows_text(errors, corner="tt"):
    lines = ["# test", "path,variant,end,edge,error_pct,corner"]
    for (path, variant, end, edge), e in errors.items():
        lines.append(f"{path},{variant},{end},{edge},{e},{corner}")
    return "\n".join(lines) + "\n"


def full(variant="rc", **change):
    out = {(n.name, variant, end, edge): 1.0 for n in fanout.NETLISTS.values()
           for end in n.ends for edge in fanout.EDGES}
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


FIGURES = {"fanout": "path_fanout", "fo4_chain": "path_fo4", "fanout_chain": "path_chain"}
UNEQUAL = [(-12.5, 3.0, 12.5), (3.0, -12.5, 12.5), (10.01, 9.99, 10.01), (9.99, 10.01, 10.01)]


def test_each_netlist_names_its_figure():
    assert {n.name: n.figure for n in fanout.NETLISTS.values()} == FIGURES


@pytest.mark.parametrize("a, b, worst", UNEQUAL)
def test_figure_is_the_worst_end_and_edge(tmp_path, all_variants, a, b, worst):
    all_variants[("fanout", "c", "out1", "rise")] = a
    all_variants[("fanout", "c", "out", "fall")] = b
    got = fanout.figures(write(tmp_path, all_variants))
    assert got["path_fanout_c"] == pytest.approx(worst)
    assert got["path_fanout_rc"] == got["path_fanout_plain"] == pytest.approx(1.0)
    assert got["path_fo4_c"] == got["path_chain_c"] == pytest.approx(1.0)


@pytest.mark.parametrize("path", ["fo4_chain", "fanout_chain"])
@pytest.mark.parametrize("a, b, worst", UNEQUAL)
def test_chain_figure_is_the_worse_edge(tmp_path, all_variants, path, a, b, worst):
    all_variants[(path, "rc", "uend/A", "rise")] = a
    all_variants[(path, "rc", "uend/A", "fall")] = b
    got = fanout.figures(write(tmp_path, all_variants))
    assert got[f"{FIGURES[path]}_rc"] == pytest.approx(worst)
    others = [value for name, value in got.items() if name != f"{FIGURES[path]}_rc"]
    assert others == pytest.approx([1.0] * len(others))


@pytest.mark.parametrize("key, message", [
    (("fanout", "plain", "out", "rise"), "plain has no row of fanout out rise"),
    (("fo4_chain", "plain", "uend/A", "fall"), "plain has no row of fo4_chain uend/A fall"),
    (("fanout_chain", "rc", "uend/A", "rise"), "rc has no row of fanout_chain uend/A rise"),
])
def test_a_variant_without_every_row_fails(tmp_path, all_variants, key, message):
    del all_variants[key]
    with pytest.raises(OlraError, match=message):
        fanout.figures(write(tmp_path, all_variants))


@pytest.mark.parametrize("key", [("fanout", "rc", "out1", "fall"),
                                 ("fo4_chain", "c", "uend/A", "rise"),
                                 ("fanout_chain", "plain", "uend/A", "fall")])
@pytest.mark.parametrize("value, message", [("", "has no error"), ("nan", "is nan or twice"),
                                            ("x", "has no error")])
def test_garbled_figure_fails(tmp_path, all_variants, key, value, message):
    all_variants[key] = value
    with pytest.raises(OlraError, match=message):
        fanout.figures(write(tmp_path, all_variants))


@pytest.mark.parametrize("key", [("fanout", "rc", "out", "rise"),
                                 ("fo4_chain", "rc", "uend/A", "fall"),
                                 ("fanout_chain", "c", "uend/A", "rise")])
def test_a_row_twice_fails(tmp_path, all_variants, key):
    text = rows_text(all_variants)
    line = ",".join(key) + ",1.0,tt\n"
    assert line in text
    (tmp_path / "report").mkdir()
    (tmp_path / "report" / fanout.REPORT).write_text(text + line)
    with pytest.raises(OlraError, match="is 1.0 or twice"):
        fanout.figures(tmp_path)


@pytest.mark.parametrize("key, message", [
    (("fanout", "rc", "n2", "fall"), "a row of path fanout, end n2"),
    (("fo4_chain", "rc", "out", "rise"), "a row of path fo4_chain, end out"),
    (("fanout_chain", "rc", "uend/Y", "rise"), "a row of path fanout_chain, end uend/Y"),
    (("fo5_chain", "rc", "uend/A", "rise"), "a row of path fo5_chain"),
])
def test_an_unknown_path_or_end_fails(tmp_path, all_variants, key, message):
    all_variants[key] = 1.0
    with pytest.raises(OlraError, match=message):
        fanout.figures(write(tmp_path, all_variants))


def test_a_report_without_the_path_column_fails(tmp_path, all_variants):
    text = rows_text(all_variants).replace("path,variant", "netlist,variant")
    (tmp_path / "report").mkdir()
    (tmp_path / "report" / fanout.REPORT).write_text(text)
    with pytest.raises(OlraError, match="a row of path None"):
        fanout.figures(tmp_path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(OlraError):
        fanout.figures(tmp_path)


def test_figure_at_another_corner_fails(tmp_path, all_variants, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(OlraError, match="SIGNOFF_CORNER is tt; the fan-out path ran at ss"):
        fanout.figures(write(tmp_path, all_variants, corner="ss"))


def test_bench_prints_each_figure_of_each_variant(tmp_path, all_variants, monkeypatch, capsys):
    all_variants[("fanout", "rc", "out1", "rise")] = 22.1748
    all_variants[("fanout_chain", "rc", "uend/A", "rise")] = -14.04
    write(tmp_path / "build", all_variants)
    monkeypatch.chdir(tmp_path)
    assert bench.main(["fanout"]) == 0
    out = capsys.readouterr().out.split("\n")
    assert "path_fanout_rc = 22.1748" in out
    assert "path_chain_rc = 14.0400" in out
    assert {line.split(" = ")[0] for line in out if line} == {
        f"{figure}_{v}" for figure in FIGURES.values() for v in fanout.variants()}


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
