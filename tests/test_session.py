"""olra.core.spice.Session: ngspice in pipe mode on a one-RC deck of the test's own (1 kOhm, 1 pF, so
the 50 % delay of a step is ln 2 x 1 ns = 693.1 ps), and parse_output numbered from a point."""
import math

import pytest
from kitcheck import needs

from olra.core import spice
from olra.core.errors import OlraError

DECK = """* one RC: test deck
.param rr=1k
V1 in 0 PULSE(0 1 1n 1p 1p 10n 20n)
R1 in out {rr}
C1 out 0 1p
.end
"""
MEAS = ["meas tran d TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=0.5 RISE=1"]
ngspice = needs(tools=("ngspice",), reason="ngspice is not on PATH")


@ngspice
def test_points_follow_each_other_in_one_session(tmp_path):
    with spice.Session(DECK, tmp_path / "run", "rc test", 60) as session:
        first = session.point({"rr": 1e3}, "tran 1p 6n", MEAS, ["d"], 60)
        second = session.point({"rr": 2e3}, "tran 1p 6n", MEAS, ["d"], 60)
    assert first["d"] == pytest.approx(math.log(2) * 1e-9, rel=2e-3)
    assert second["d"] == pytest.approx(2 * first["d"], rel=2e-3)
    assert "@olra end 1" in (tmp_path / "run" / "ngspice.out").read_text()


@ngspice
def test_failed_measure_names_its_point_and_ends_the_session(tmp_path):
    session = spice.Session(DECK, tmp_path / "run", "rc test", 60)
    session.point({"rr": 1e3}, "tran 1p 6n", MEAS, ["d"], 60)
    bad = ["meas tran d TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=5 RISE=1"]
    with pytest.raises(OlraError, match="rc test: point 1: measurement d failed"):
        session.point({"rr": 1e3}, "tran 1p 6n", bad, ["d"], 60)
    with pytest.raises(OlraError, match="rc test"):
        session.point({"rr": 1e3}, "tran 1p 6n", MEAS, ["d"], 60)


@ngspice
def test_a_point_past_its_time_out_fails(tmp_path):
    with spice.Session(DECK, tmp_path / "run", "rc test", 60) as session:
        with pytest.raises(OlraError, match="time-out of 0 s at point 0"):
            session.point({"rr": 1e3}, "tran 0.01p 200n", MEAS, ["d"], 0.01)


@ngspice
def test_a_deck_that_does_not_load_fails(tmp_path):
    deck = DECK.replace("R1 in out {rr}", "X1 in out nosubckt")
    with pytest.raises(OlraError, match="rc test: ngspice"):
        with spice.Session(deck, tmp_path / "run", "rc test", 60) as session:
            session.point({}, "tran 1p 6n", MEAS, ["d"], 60)


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OlraError, match="ngspice is not on PATH"):
        spice.Session(DECK, tmp_path / "run", "rc test", 60)


def test_parse_output_numbered_from_a_later_point():
    text = '@olra 7\nd = 1.5e-10\n@olra end 7\n'
    assert spice.parse_output(text, "x", [["d"]], first=7) == [{"d": 1.5e-10}]
    with pytest.raises(OlraError, match="point 7: measurement e failed"):
        spice.parse_output(text, "x", [["d", "e"]], first=7)
    with pytest.raises(OlraError, match="out of order"):
        spice.parse_output(text, "x", [["d"]], first=6)
