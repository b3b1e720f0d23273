"""SPEF of the reduced models: text, read-back, refusals past the wire scope, and OpenSTA reading
it. OpenSTA links the committed rc Liberty sample (lib/rc/olra_tt.lib, inv_1)."""
import shutil
from pathlib import Path

import pytest
from kitcheck import need_sta, scope_file

from olra.cells import liberty_model
from olra.core.errors import OlraError
from olra.wires import rctree, reduce, spef

ROOT = Path(__file__).parent.parent
SAMPLE = ROOT / "lib" / "rc" / "olra_tt.lib"


def model(name, r=1000.0, c=100e-15):
    tree = rctree.uniform(r, c)
    return reduce.reduce(tree, rctree.chain_load(tree), name)


@pytest.mark.parametrize("name", reduce.MODELS)
def test_spef_reads_back_as_the_model(name):
    m = model(name)
    net = spef.read_spef(spef.spef_text(m, "test"))[spef.NET]
    assert net.total_c == pytest.approx(m.tree.c_total(), rel=1e-9)
    assert net.pins == {spef.DRIVER_PIN: "O", spef.LOAD_PIN: "I"}
    back = rctree.RCTree(spef.DRIVER_PIN, net.resistors, net.caps)
    assert back.r_path(spef.LOAD_PIN) == pytest.approx(m.tree.r_path(reduce.LOAD), rel=1e-9)
    assert back.elmore(spef.LOAD_PIN) == pytest.approx(m.tree.elmore(reduce.LOAD), rel=1e-9)


def test_header_units_and_flow():
    text = spef.spef_text(model("pi1"), "test")
    for line in ('*T_UNIT 1 PS', '*C_UNIT 1 FF', '*R_UNIT 1 OHM', '*DESIGN_FLOW "PIN_CAP NONE"',
                 '*D_NET route 100'):
        assert line in text


@pytest.mark.parametrize("text, message", [
    ("*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*D_NET n 1\n*CAP\n1 a b 0.5\n*END\n", "coupling"),
    ("*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*D_NET n 1\n*CAP\n1 a 0.5\n", "no \\*END"),
    ("*C_UNIT 1 XF\n*R_UNIT 1 OHM\n", "line 1"),
    ("*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*D_NET n 1\n*RES\n1 a b x\n*END\n", "line 5"),
    ("*CAP\n", "outside a \\*D_NET"),
    ("*C_UNIT 1 FF\n*R_UNIT 1 OHM\n", "no \\*D_NET"),
    ("*D_NET n 1\n*END\n", "before \\*C_UNIT"),
    ("*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*D_NET n 1\nstray words\n*END\n", "unplaced"),
])
def test_garbled_spef_fails(text, message):
    with pytest.raises(OlraError, match=message):
        spef.read_spef(text)


def test_writer_refuses_past_the_greatest_length(tmp_path):
    scope = scope_file(tmp_path, '[pi1]\nmet2 = 3300\n[pi3]\nlayers = ["met2"]\n')
    spef.write_net(tmp_path, model("pi1"), "met2_3300um", "met2", 3300, "at", scope)
    with pytest.raises(OlraError, match="judged up to 3300 um, not 3301 um"):
        spef.write_net(tmp_path, model("pi1"), "met2_3301um", "met2", 3301, "past", scope)


def test_writer_refuses_a_pair_outside_the_scope(tmp_path):
    scope = scope_file(tmp_path, '[pi3]\nlayers = ["met2"]\n')
    with pytest.raises(OlraError, match="elmore on met2 is outside the wire scope"):
        spef.write_net(tmp_path, model("elmore"), "met2_30um", "met2", 30, "x", scope)
    spef.write_net(tmp_path, model("pi3"), "met2_7000um", "met2", 7000, "pi3", scope)


def test_opensta_reads_every_model_with_no_warning_and_its_c(tmp_path):
    need_sta()
    files = []
    for name in reduce.MODELS:
        path = tmp_path / f"{name}.spef"
        path.write_text(spef.spef_text(model(name, c=123.456e-15), "test"))
        files.append(path)
    got = spef.sta_wire_capacitance(files, SAMPLE, run_dir=tmp_path / "run")
    for path in files:
        assert got[str(path)] == pytest.approx(123.456e-15, rel=1e-5)


def test_opensta_warning_fails(tmp_path):
    need_sta()
    path = tmp_path / "bad.spef"
    path.write_text(spef.spef_text(model("pi1"), "test").replace("u2:A", "u3:A"))
    with pytest.raises(OlraError, match="OpenSTA"):
        spef.sta_wire_capacitance([path], SAMPLE, run_dir=tmp_path / "run")


def test_opensta_missing_file_fails(tmp_path):
    with pytest.raises(OlraError, match="missing file"):
        spef.sta_wire_capacitance([tmp_path / "none.spef"], SAMPLE, run_dir=tmp_path)


def test_opensta_pi1_wire_delay_against_the_hand_formula(tmp_path):
    """OpenSTA's wire delay through a pi1 net against R_path x (C_far + the load pin's C)."""
    need_sta()
    m = model("pi1", r=1000.0, c=100e-15)
    path = tmp_path / "pi1.spef"
    path.write_text(spef.spef_text(m, "hand calculation"))
    cell = liberty_model.read_kit_cell(SAMPLE, spef.LOAD_CELL)
    pin = {p.name: p for p in cell.input_pins}["A"]
    c_far = m.tree.cap(reduce.LOAD)
    got = spef.sta_wire_delay(path, SAMPLE, tmp_path / "run")
    for edge, pin_c in (("rise", pin.rise_capacitance), ("fall", pin.fall_capacitance)):
        hand = 1000.0 * (c_far + pin_c * 1e-12)
        assert got[edge] == pytest.approx(hand, rel=0.03), edge
