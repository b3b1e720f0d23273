"""olra.cells.characterise: the session plan from the kit Liberty, the input levels.

plan() reads the sky130A kit under $PDK_ROOT for pins, functions and index grids (lengths only are
asserted; no kit value is copied). No ngspice runs here.
"""
import json
import os
from pathlib import Path

import pytest

from olra.cells import characterise as C, extract
from olra.core import kit
from olra.core.corner import resolve
from olra.core.errors import OlraError

KIT = Path(os.environ.get("PDK_ROOT", "/nokit")) / "sky130A"
needs_kit = pytest.mark.skipif(not KIT.is_dir(),
                               reason="$PDK_ROOT/sky130A not found")


def test_levels_switching_pin_runs_0_to_vdd_side_pins_hold():
    assert C._levels(["A", "B", "C"], 1.8, "B", {"A": 1, "C": 0}) == {
        "a_0": 1.8, "a_1": 1.8, "b_0": 0.0, "b_1": 1.8, "c_0": 0.0, "c_1": 0.0}


@needs_kit
def test_plan_inv_1():
    p = C.plan("inv_1", resolve("tt"))
    assert (p["cell"], p["inputs"], p["outputs"]) == ("sky130_fd_sc_hd__inv_1", ["A"], ["Y"])
    (arc,) = p["arcs"]
    assert (arc["pin"], arc["timing_sense"]) == ("A", "negative_unate")
    assert arc["states"] == [{"side": {}, "sense": "negative_unate"}]
    assert (len(arc["index_1"]), len(arc["index_2"])) == (7, 7)
    assert p["leakage"] == [{"A": 0}, {"A": 1}]


@needs_kit
def test_plan_nand3_2_one_state_each_pin_others_high():
    p = C.plan("nand3_2", resolve("tt"))
    assert [(a["pin"], a["states"]) for a in p["arcs"]] == [
        ("A", [{"side": {"B": 1, "C": 1}, "sense": "negative_unate"}]),
        ("B", [{"side": {"A": 1, "C": 1}, "sense": "negative_unate"}]),
        ("C", [{"side": {"A": 1, "B": 1}, "sense": "negative_unate"}])]
    assert len(p["leakage"]) == 8


@needs_kit
def test_plan_mux2i_1_select_has_both_senses():
    s = [a for a in C.plan("mux2i_1", resolve("tt"))["arcs"] if a["pin"] == "S"][0]
    assert s["timing_sense"] == "non_unate"
    assert sorted(st["sense"] for st in s["states"]) == ["negative_unate", "positive_unate"]


def test_plan_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(OlraError, match="no sky130A under PDK_ROOT"):
        C.plan("inv_1", resolve("tt"))


@needs_kit
def test_plan_unknown_cell_or_corner_fails():
    with pytest.raises(OlraError, match="unknown cell 'nokit_1'"):
        C.plan("nokit_1", resolve("tt"))
    with pytest.raises(OlraError, match="unknown corner 'nokit'"):
        resolve("nokit")


def test_netlist_path_unknown_variant_or_missing_extraction_fails(tmp_path):
    with pytest.raises(OlraError, match="unknown variant 'nokit'"):
        extract.netlist_path("inv_1", "nokit", tmp_path)
    with pytest.raises(OlraError, match="run `olra extract` first"):
        extract.netlist_path("inv_1", "rc", tmp_path)


@needs_kit
def test_netlist_path_plain_is_the_kit_netlist(tmp_path):
    assert extract.netlist_path("inv_1", "plain", tmp_path) == kit.cell_spice()


def test_progress_names_cell_variant_corner_and_points(tmp_path):
    path = tmp_path / "c.json"
    path.write_text(json.dumps({
        "cell": "sky130_fd_sc_hd__nand3_2", "variant": "rc", "corner": "tt",
        "cost": {"transients": 70},
        "arcs": [{"index_1": [0.01] * 7, "index_2": [0.001] * 7},
                 {"index_1": [0.01] * 3, "index_2": [0.001] * 4}]}))
    assert C.progress(path) == "nand3_2 rc tt, 61 points (70 transients)"


@pytest.mark.parametrize("text", ["", "{", json.dumps({"cell": "sky130_fd_sc_hd__inv_1"})])
def test_progress_of_a_garbled_result_fails(tmp_path, text):
    path = tmp_path / "c.json"
    path.write_text(text)
    with pytest.raises((ValueError, KeyError)):
        C.progress(path)


@pytest.mark.parametrize("cell, drive", [("inv_1", 1), ("sky130_fd_sc_hd__buf_8", 8),
                                         ("clkbuf_4", 4), ("nand3_2", 2), ("a22oi_1", 1)])
def test_drive_strength_from_the_name(cell, drive):
    assert kit.drive_strength(cell) == drive


def test_drive_strength_of_an_unknown_cell_fails():
    with pytest.raises(OlraError, match="unknown cell"):
        kit.drive_strength("nokit_1")
