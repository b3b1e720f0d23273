"""Test routes: the generator, the committed files, and Magic's extraction of them.

Real Magic runs on met2_1000um (a hand calculation from the Magic tech file's own values). The
tool faults run a fake magic (tests/cases/extract/fake_magic.sh) on made-up .ext files.
"""
from __future__ import annotations

import shutil
import stat
from pathlib import Path

import pytest
from kitcheck import found, needs, scope_file

from olra.core import kit
from olra.core.errors import OlraError
from olra.wires import route_extract, routes

CASES = Path(__file__).parent / "cases"
DATA = CASES / "extract"
KIT = (kit.magicrc, kit.techlef, kit.klayout_props)
needs_kit = needs(*KIT, reason="$PDK_ROOT/sky130A not found")
needs_magic = needs(*KIT, tools=("magic",), reason="magic or $PDK_ROOT/sky130A not found")
MET2 = routes.Route("met2", 1000, 0.14, "A")


# ---------------------------------------------------------------- generator

@needs_kit
def test_committed_routes_equal_the_generator(tmp_path):
    fresh = routes.write_routes(tmp_path)
    limits = sum(len(routes.limit_lengths(layer)) for layer in kit.LAYERS)
    assert limits > 0
    assert len(fresh) == 6 * 13 + limits + 1
    for path in fresh:
        assert (CASES / path.name).read_bytes() == path.read_bytes(), path.name


@needs_kit
def test_a_route_the_plan_no_longer_holds_is_removed_and_flagged(tmp_path):
    routes.write_routes(tmp_path, layers=("met2",))
    old = tmp_path / "met2_2560um.gds"
    old.write_bytes(b"old route")
    keep = tmp_path / "notes.gds"
    keep.write_bytes(b"not a route")
    plan = routes.plan(layers=("met2",))
    assert routes.stale_files(tmp_path, plan) == [old]
    routes.write_routes(tmp_path, layers=("met2",))
    assert not old.exists() and keep.exists()
    assert routes.stale_files(tmp_path, plan) == []


def test_no_stale_route_file_is_committed():
    assert routes.stale_files(CASES, routes.read_table(CASES)) == []


@needs_kit
def test_plan_sets_and_kit_widths():
    plan = routes.plan()
    for layer in kit.LAYERS:
        mine = [r for r in plan if r.layer == layer]
        assert [r.length_um for r in mine if r.set == "A"] == list(routes.SET_A)
        assert [r.length_um for r in mine if r.set == "B"] == list(routes.SET_B)
        assert {r.width_um for r in mine} == {kit.techlef_layer(layer).width}
    assert not set(routes.SET_A) & set(routes.SET_B)
    widths = {r.layer: r.width_um for r in plan}
    assert widths == {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3,
                      "met5": 1.6}


@needs_kit
def test_route_file_holds_wire_pin_and_labels():
    import klayout.db as db
    lay = db.Layout()
    lay.read(str(CASES / "met3_700um.gds"))
    top = lay.top_cell()
    assert top.name == "met3_700um"
    shapes = {}
    for index in lay.layer_indexes():
        info = lay.get_info(index)
        shapes[(info.layer, info.datatype)] = list(top.shapes(index).each())
    assert set(shapes) == {(70, 20), (70, 16), (70, 5)}
    [wire] = shapes[(70, 20)]
    assert (wire.box.left, wire.box.bottom, wire.box.right, wire.box.top) == (0, -150, 700000, 150)
    pin_texts = [s.text.string for s in shapes[(70, 16)] if s.is_text()]
    assert pin_texts == ["A"]
    assert [s.text.string for s in shapes[(70, 5)]] == ["B"]


@needs_kit
def test_wrong_layer_fails():
    with pytest.raises(OlraError, match="unknown routing layer 'nokit'"):
        routes.layout(routes.Route("nokit", 100, 0.14, "A"))
    with pytest.raises(OlraError, match="nokit"):
        routes.plan(layers=("nokit",))


def test_off_grid_width_fails():
    with pytest.raises(OlraError, match="off the"):
        routes.layout(routes.Route("met2", 100, 0.1405, "A"))


# ---------------------------------------------------------------- table and file checks

def _table(tmp_path, body: str) -> Path:
    (tmp_path / routes.TABLE).write_text("# made up\n" + body)
    return tmp_path


def test_table_reads_back():
    table = routes.read_table(CASES)
    assert len([r for r in table if r.set in ("A", "B")]) == 78
    assert table[0] == routes.Route("li1", 20, 0.17, "A")
    assert routes.Route("met5", 7000, 1.6, "B") in table
    assert {r.set for r in table} == {"A", "B", "L"}


def test_limit_lengths_are_each_greatest_length_and_ten_percent_past(tmp_path):
    scope = scope_file(tmp_path, "[pi1]\nmet2 = 2560\n[elmore]\nmet2 = 3000\nli1 = 80\n")
    # 3000 is in set B already; 3300 is 10 % past it
    assert routes.limit_lengths("met2", scope) == [2560, 2816, 3300]
    assert routes.limit_lengths("met3", scope) == []


def test_a_limit_on_a_fit_length_fails(tmp_path):
    scope = scope_file(tmp_path, "[pi1]\nmet2 = 2000\n")
    with pytest.raises(OlraError, match="fit length"):
        routes.limit_lengths("met2", scope)


def test_a_limit_off_the_um_grid_fails(tmp_path):
    scope = scope_file(tmp_path, "[pi1]\nmet2 = 2560.5\n")
    with pytest.raises(OlraError, match="whole number"):
        routes.limit_lengths("met2", scope)


@pytest.mark.parametrize("body, what", [
    ("layer,length_um\nmet2,100\n", "header"),
    ("route,layer,length_um,width_um,set\nnokit_100um,nokit,100,0.14,A\n", "nokit"),
    ("route,layer,length_um,width_um,set\nmet2_100um,met2,10x,0.14,A\n", "row 2"),
    ("route,layer,length_um,width_um,set\nmet2_150um,met2,100,0.14,A\n", "does not fit"),
    ("route,layer,length_um,width_um,set\nmet2_100um,met2,100,0.14,C\n", "does not fit"),
    ("route,layer,length_um,width_um,set\n", "no route"),
])
def test_garbled_table_fails(tmp_path, body, what):
    with pytest.raises(OlraError, match=what):
        routes.read_table(_table(tmp_path, body))


def test_missing_table_fails(tmp_path):
    with pytest.raises(OlraError, match="cannot read the route table"):
        routes.read_table(tmp_path)


@needs_kit
def test_missing_route_file_fails(tmp_path):
    with pytest.raises(OlraError, match="missing file .*met2_1000um.gds"):
        routes.check_file(MET2, tmp_path)


@needs_kit
def test_truncated_route_file_fails(tmp_path):
    data = (CASES / MET2.file).read_bytes()
    (tmp_path / MET2.file).write_bytes(data[: len(data) // 2])
    with pytest.raises(OlraError, match="met2_1000um"):
        routes.check_file(MET2, tmp_path)


@needs_kit
@pytest.mark.parametrize("drop, what", [("pin", "no label A"), ("label", "no label B"),
                                        ("drawing", "does not hold one")])
def test_route_without_a_label_or_wire_fails(tmp_path, drop, what):
    import klayout.db as db
    lay = db.Layout()
    lay.read(str(CASES / MET2.file))
    index = lay.find_layer(*kit.gds_layer("met2", drop))
    for shape in list(lay.top_cell().shapes(index).each()):
        if drop != "pin" or shape.is_text():
            lay.top_cell().shapes(index).erase(shape)
    lay.write(str(tmp_path / MET2.file))
    with pytest.raises(OlraError, match=what):
        routes.check_file(MET2, tmp_path)


# ---------------------------------------------------------------- resistance between labels

def test_series_and_parallel():
    net = [("A", "n1", 100.0), ("n1", "B", 50.0), ("A", "B", 300.0)]
    assert route_extract.resistance_between(net, "A", "B", "t") == pytest.approx(150 * 300 / 450)
    assert route_extract.resistance_between(net, "B", "A", "t") == pytest.approx(100.0)


def test_zero_ohm_joins_nodes_and_dangling_branch_is_ignored():
    net = [("A", "n1", 0.0), ("n1", "B", 80.0), ("n1", "stub", 7.0)]
    assert route_extract.resistance_between(net, "A", "B", "t") == pytest.approx(80.0)


@pytest.mark.parametrize("net, what", [
    ([], "no resist line"),
    ([("A", "n1", 10.0)], "reaches node B"),
    ([("A", "n1", 10.0), ("B", "n2", 10.0)], "not connected"),
    ([("A", "B", 0.0)], "zero resistance"),
    ([("A", "B", -5.0)], "value -5"),
])
def test_bad_networks_fail(net, what):
    with pytest.raises(OlraError, match=what):
        route_extract.resistance_between(net, "A", "B", "t")


def test_capacitance_from_fixture():
    assert route_extract.route_capacitance(DATA / "route.ext", "m2") == pytest.approx(7.8005)
    with pytest.raises(OlraError, match="Magic type m2, not li"):
        route_extract.route_capacitance(DATA / "route.ext", "li")


# ---------------------------------------------------------------- real Magic, hand calculation

@needs_magic
def test_real_met2_1000um_against_hand_numbers(tmp_path):
    """Magic's own values for met2 (sky130A.tech, extract style ngspice()): 125 mohm/sq,
    17.5 aF/um^2 area and 37.76 aF/um perimeter C. The pin label A sits at x = 0 and B at
    1000 - 0.07 um, so R spans 999.93 um of 0.14 um wire; C counts the whole perimeter."""
    path = route_extract.extract_route(MET2, tmp_path / "build", CASES)
    data = route_extract.read_route(tmp_path / "build", MET2)
    assert path.name == "met2_1000um.json"
    r_hand = 0.125 * 999.93 / 0.14                                   # 892.80 ohm
    c_hand = (17.5 * 0.14 * 1000 + 37.76 * 2 * (1000 + 0.14)) * 1e-3  # 77.98 fF
    assert data["r_ohm"] == pytest.approx(r_hand, rel=1e-4)
    assert data["c_ff"] == pytest.approx(c_hand, rel=1e-4)
    # and within 0.2 % of the techlef nom value x length
    tlef = kit.techlef_layer("met2")
    assert data["r_ohm"] == pytest.approx(tlef.r_per_um * 1000, rel=2e-3)
    assert data["c_ff"] == pytest.approx(tlef.c_per_um * 1000, rel=2e-3)
    assert data["magic"].startswith("8.3")


# ---------------------------------------------------------------- tool faults, fake magic

@pytest.fixture
def fake(tmp_path, monkeypatch):
    if not found(*KIT):
        pytest.skip("$PDK_ROOT/sky130A not found")
    exe = tmp_path / "bin" / "magic"
    exe.parent.mkdir()
    shutil.copy(DATA / "fake_magic.sh", exe)
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)
    monkeypatch.setenv("OLRA_FAKE_DATA", str(DATA))
    route = routes.Route("met2", 100, 0.14, "A")

    def run(mode: str, timeout_s: float = 30):
        monkeypatch.setenv("OLRA_FAKE_MODE", mode)
        return route_extract.extract_route(route, tmp_path / "build", CASES, magic=str(exe),
                                     timeout_s=timeout_s)
    run.build = tmp_path / "build"
    run.route = route
    return run


def test_fake_ok(fake):
    fake("ok")
    data = route_extract.read_route(fake.build, fake.route)
    assert (data["r_ohm"], data["c_ff"]) == (pytest.approx(89.25), pytest.approx(7.8005))


@pytest.mark.parametrize("mode, what", [
    ("exit", "exited with status 3"),
    ("segv", "crashed (SIGSEGV)"),
    ("nets0", "Nets extracted: 0"),
    ("nodone", "OLRA extract done"),
    ("noext", "no met2_100um.ext"),
    ("nores", "no met2_100um.res.ext"),
    ("noresist", "no resist line"),
    ("open", "reaches node A"),
    ("noc", "no C on the net"),
    ("layer", "Magic type m1, not m2"),
    ("twonets", "2 nets"),
    ("coupled", "coupling C"),
])
def test_fake_tool_faults(fake, mode, what):
    with pytest.raises(OlraError) as err:
        fake(mode)
    msg = str(err.value)
    assert "route met2_100um" in msg and "run/extract-route-met2_100um" in msg, msg
    assert what in msg, msg
    assert not route_extract.route_output(fake.build, fake.route).exists()


def test_fake_hang_times_out(fake):
    with pytest.raises(OlraError, match="time-out of 1 s"):
        fake("hang", timeout_s=1)


def test_missing_or_garbled_result_fails(fake):
    with pytest.raises(OlraError, match="no extraction"):
        route_extract.read_route(fake.build, fake.route)
    fake("ok")
    path = route_extract.route_output(fake.build, fake.route)
    path.write_text(path.read_text()[:40])
    with pytest.raises(OlraError, match="garbled"):
        route_extract.read_route(fake.build, fake.route)
    path.write_text('{"route": "met2_100um", "length_um": 100, "r_ohm": "x", "c_ff": 1}')
    with pytest.raises(OlraError, match="no number 'r_ohm'"):
        route_extract.read_route(fake.build, fake.route)
    path.write_text('{"route": "met2_200um", "length_um": 200, "r_ohm": 1, "c_ff": 1}')
    with pytest.raises(OlraError, match="another route"):
        route_extract.read_route(fake.build, fake.route)
