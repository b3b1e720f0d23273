"""olra.core.spice: deck fill, point block, the output reader, and run_deck around a fake ngspice.

The output fixture is cut from the OLRA run `olra characterise --cell inv_1 --variant plain`
(points 0 and 1 of build/run/char-plain-tt-inv_1/ngspice.out). No ngspice runs here.
"""
import fcntl
from pathlib import Path

import pytest

from olra.core import spice
from olra.core.errors import OlraError
from olra.core.measure import ARC_NAMES

OUT = (Path(__file__).parent / "cases" / "units" / "inv_1_plain_tt_head.out").read_text()
TWO = [ARC_NAMES, ARC_NAMES]
CELL_SP = {k: "x" for k in ("title", "vdd", "td", "pin_params", "models", "section", "netlist",
                            "temp", "input_sources", "ports", "subckt", "out_node", "control")}


# ---------------------------------------------------------------- fill and point_block

def test_fill_cell_deck_leaves_no_placeholder():
    text = spice.fill("cell.sp", {**CELL_SP, "vdd": "1.8"})
    assert "<<" not in text and ".param vdd=1.8 " in text


@pytest.mark.parametrize("drop, add, words", [
    ("vdd", {}, r"unfilled \['vdd'\], unknown \[\]"),
    (None, {"nokey": "1"}, r"unfilled \[\], unknown \['nokey'\]"),
])
def test_fill_unfilled_or_unknown_placeholder_fails(drop, add, words):
    values = {k: v for k, v in CELL_SP.items() if k != drop} | add
    with pytest.raises(OlraError, match=words):
        spice.fill("cell.sp", values)


def test_fill_unknown_template_fails():
    with pytest.raises(OlraError, match="no deck template"):
        spice.fill("nodeck.sp", {})


def test_point_block_lines():
    assert spice.point_block(3, {"a_0": 0.0, "ramp": 1 / 6e10}, "op", ["let ileak = -i(vdd)"],
                             ["ileak"]) == [
        "alterparam a_0=0", "alterparam ramp=1.66666667e-11", "reset", "op",
        "let ileak = -i(vdd)", 'echo "@olra 3"', "print ileak", 'echo "@olra end 3"', "destroy all"]


# ---------------------------------------------------------------- parse_output

def test_parse_real_output_reads_the_print_lines_not_the_meas_lines():
    got = spice.parse_output(OUT, "inv_1 tt plain", TWO)
    assert got[0]["d1"] == 1.026670e-11 and got[0]["e1"] == 1.003555e-15   # meas line: 1.00356e-15
    assert got[1]["v1"] == 4.642604e-09 and sorted(got[1]) == sorted(ARC_NAMES)


@pytest.mark.parametrize("old, new, words", [
    ("d2 = 2.080701e-11\n", "", "point 1: measurement d2 failed"),
    ("@olra 0\n", "@olra 1\n", "point 1 out of order"),
    ("@olra end 1\n", "@olra end 1\n@olra end 1\n", "stray end of point 1"),
    ("@olra end 0\n", "@olra end 0\n@olra end 4\n", "stray end of point 4"),
    ("t1 = 6.236229e-12\n", "t1 = 6.236229e-12\n"
     'doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22\n',
     "Timestep too small.* at point 1"),
    ("e1 = 1.003555e-15\n", "e1 = 1.003555e-15\ne1 = 1.003555e-15\n", "point 0: e1 printed twice"),
])
def test_garbled_output_fails(old, new, words):
    assert old in OUT
    with pytest.raises(OlraError, match=words):
        spice.parse_output(OUT.replace(old, new, 1), "inv_1 tt plain", TWO)


def test_fewer_points_than_planned_fails():
    with pytest.raises(OlraError, match="2 of 3 points ran"):
        spice.parse_output(OUT, "inv_1 tt plain", [ARC_NAMES] * 3)


def test_more_points_than_planned_fails():
    with pytest.raises(OlraError, match="point 1 printed, 1 planned"):
        spice.parse_output(OUT, "inv_1 tt plain", [ARC_NAMES])


def test_garbled_number_fails():
    with pytest.raises(OlraError, match="d1"):
        spice.parse_output(OUT.replace("d1 = 1.026670e-11", "d1 = 1.0.0"), "inv_1", TWO)


def test_point_without_end_marker_fails():
    with pytest.raises(OlraError, match="point 1"):
        spice.parse_output(OUT.replace("@olra end 1\n", ""), "inv_1", TWO)


# ---------------------------------------------------------------- run_deck around a fake ngspice

def fake_ngspice(tmp_path, monkeypatch, body):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "ngspice").write_text(f"#!/bin/sh\n{body}\n")
    (bin_dir / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}")
    return tmp_path / "run"


def test_run_deck_writes_deck_and_spiceinit_and_reads_output(tmp_path, monkeypatch):
    (tmp_path / "fixture.out").write_text(OUT)
    run = fake_ngspice(tmp_path, monkeypatch, f"exec /bin/cat {tmp_path / 'fixture.out'}")
    got = spice.run_deck("* deck\n.end\n", run, "inv_1 tt plain", TWO, 10)
    assert got[1]["d2"] == 2.080701e-11
    assert (run / "deck.sp").read_text() == "* deck\n.end\n"
    assert "num_threads=1" in (run / ".spiceinit").read_text()


@pytest.mark.parametrize("body, timeout, words", [
    ("exit 1", 10, "inv_1 tt plain: ngspice exited 1"),
    ("exec /bin/sleep 5", 0.3, "inv_1 tt plain: ngspice passed its time-out"),
])
def test_run_deck_exit_or_timeout_fails_naming_the_job(tmp_path, monkeypatch, body, timeout, words):
    run = fake_ngspice(tmp_path, monkeypatch, body)
    with pytest.raises(OlraError, match=words):
        spice.run_deck("* deck\n", run, "inv_1 tt plain", TWO, timeout)


def test_run_deck_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OlraError, match="ngspice is not on PATH"):
        spice.run_deck("* deck\n", tmp_path / "run", "inv_1 tt plain", TWO, 10)


def test_run_deck_in_a_folder_in_use_fails(tmp_path, monkeypatch):
    run = fake_ngspice(tmp_path, monkeypatch, "exit 0")
    run.mkdir()
    with open(run / ".lock", "w") as held:
        fcntl.flock(held, fcntl.LOCK_EX | fcntl.LOCK_NB)
        with pytest.raises(OlraError, match="is in use by another run"):
            spice.run_deck("* deck\n", run, "inv_1 tt plain", TWO, 10)
