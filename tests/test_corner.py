"""The Corner value: resolved once from a name, read from the kit Liberty of its conditions."""
import pickle

import pytest

from kitcheck import needs
from olra.core import kit
from olra.core.corner import NAMES, resolve
from olra.core.errors import OlraError

needs_kit = needs(kit.pdk_root, reason="$PDK_ROOT/sky130A not found")


@needs_kit
def test_tt_is_read_from_the_kit_header():
    corner = resolve("tt")
    assert (corner.name, corner.section, corner.vdd, corner.temp) == ("tt", "tt", 1.8, 25.0)
    assert corner.kit_lib.name == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    th = corner.thresholds
    assert (th.input_rise, th.output_fall, th.slew_lower_rise, th.slew_upper_fall, th.derate) \
        == (0.5, 0.5, 0.2, 0.8, 1.0)
    assert str(corner) == "tt"


@needs_kit
@pytest.mark.parametrize("name, section, vdd, temp", [
    ("ss", "ss", 1.6, 100.0), ("ff", "ff", 1.95, -40.0)])
def test_other_corners_take_their_own_header(name, section, vdd, temp):
    corner = resolve(name)
    assert (corner.section, corner.vdd, corner.temp) == (section, vdd, temp)
    assert corner.header.nom_voltage == vdd


@needs_kit
def test_a_corner_crosses_to_a_worker_whole():
    corner = resolve("tt")
    assert pickle.loads(pickle.dumps(corner)) == corner


def test_an_unknown_name_fails_in_one_line_naming_the_corners():
    with pytest.raises(OlraError) as caught:
        resolve("nokit")
    assert str(caught.value) == "unknown corner 'nokit'; the corners are tt, ss, ff"
    assert NAMES == ("tt", "ss", "ff")


def test_a_missing_kit_liberty_fails_naming_corner_and_file(tmp_path, monkeypatch):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(OlraError) as caught:
        resolve("ss")
    said = str(caught.value)
    assert said.startswith("corner ss: missing kit Liberty ")
    assert said.endswith("sky130_fd_sc_hd__ss_100C_1v60.lib") and "\n" not in said
