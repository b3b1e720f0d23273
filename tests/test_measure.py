"""olra.core.measure: thresholds from the header, transient sizing, .meas lines, the settled check.

The header is tests/cases/liberty/small_header.lib (made-up values: 50 % delay thresholds,
20/80 % slew thresholds, slew_derate_from_library 1.0). Every number below is a hand calculation.
"""
from dataclasses import replace
from pathlib import Path

import pytest

from olra.core import liberty_header, liberty_syntax, measure
from olra.core.errors import OlraError
from olra.core.measure import Thresholds

HEADER = liberty_header.header_of(liberty_syntax.read_liberty(
    Path(__file__).parent / "cases" / "liberty" / "small_header.lib"))
TH = Thresholds.from_header(HEADER)
# Unequal delay thresholds, so that a swapped rise and fall shows in the .meas lines.
SKEW = replace(TH, input_rise=0.4, input_fall=0.6, output_rise=0.45, output_fall=0.55)


def slews(lower, upper, derate=1.0):
    return replace(HEADER, slew_lower_threshold_pct_rise=lower, slew_lower_threshold_pct_fall=lower,
                   slew_upper_threshold_pct_rise=upper, slew_upper_threshold_pct_fall=upper,
                   slew_derate_from_library=derate)


def test_thresholds_from_header_are_shares():
    assert (TH.input_rise, TH.slew_lower_rise, TH.slew_upper_fall) == (0.5, 0.2, 0.8)
    assert TH.derate == 1.0


def test_ramp_20_80_derate_1_is_slew_over_0p6():
    assert TH.ramp(0.06e-9) == pytest.approx(0.1e-9, rel=1e-12)      # 0.06 ns / 0.6 = 0.1 ns


def test_ramp_and_table_slew_with_derate():
    th = Thresholds.from_header(slews(20.0, 80.0, 0.6))
    assert th.ramp(0.1e-9) == pytest.approx(0.1e-9, rel=1e-12)       # 0.1 ns x 0.6 / 0.6
    assert th.table_slew(0.06e-9) == pytest.approx(0.1e-9, rel=1e-12)  # 0.06 ns / 0.6


def test_rise_and_fall_slew_thresholds_that_differ_fail():
    with pytest.raises(OlraError, match="rise and fall slew thresholds differ"):
        Thresholds.from_header(replace(HEADER, slew_upper_threshold_pct_fall=70.0))


@pytest.mark.parametrize("lower, upper, derate", [(0.0, 100.0, 1.0), (20.0, 20.01, 1.0),
                                                  (20.0, 80.0, 0.001)])
def test_slew_thresholds_and_derate_at_the_limit_pass(lower, upper, derate):
    Thresholds.from_header(slews(lower, upper, derate))


@pytest.mark.parametrize("lower, upper, derate", [(-0.01, 80.0, 1.0), (20.0, 100.01, 1.0),
                                                  (20.0, 20.0, 1.0), (20.0, 80.0, 0.0),
                                                  (20.0, 80.0, -0.5)])
def test_slew_thresholds_or_derate_just_past_the_limit_fail(lower, upper, derate):
    with pytest.raises(OlraError, match="out of range"):
        Thresholds.from_header(slews(lower, upper, derate))


def test_sizing_follows_the_expected_delay():
    # ramp 0.06 ns / 0.6 = 0.1 ns;
    # expected = 0.05 ns + 0.6931 x 20 kohm x (5 fF + 5 fF) = 0.18862 ns
    pt = measure.sizing(0.06e-9, 5e-15, TH)
    assert pt.ramp == pytest.approx(0.1e-9, rel=1e-12)
    assert pt.win == pytest.approx(1.8862e-9, rel=1e-12)              # 10 expected delays
    assert pt.tmax == pytest.approx(0.18862e-9 / 200, rel=1e-12)      # 1/200 of one
    end2 = measure.T_DELAY + 2 * (pt.ramp + pt.win)
    assert pt.tstop == pytest.approx(end2 + 2 * pt.tmax, rel=1e-12)


def test_sizing_window_grows_with_load_and_slew():
    base = measure.sizing(0.06e-9, 5e-15, TH)
    assert measure.sizing(0.06e-9, 50e-15, TH).win > base.win
    assert measure.sizing(0.6e-9, 5e-15, TH).win > base.win


def test_arc_meas_negative_unate_edge_1_is_the_output_fall():
    pt = measure.ArcPoint(ramp=0.1e-9, win=1e-9, tstop=2.3e-9, tmax=5e-12)
    lines = measure.arc_meas("a", "y", "negative_unate", 2.0, pt, SKEW)
    assert lines[0] == "meas tran d1 TRIG v(a) VAL=0.8 RISE=1 TARG v(y) VAL=1.1 FALL=1"
    assert lines[1] == "meas tran t1 TRIG v(y) VAL=1.6 FALL=1 TARG v(y) VAL=0.4 FALL=1"
    assert lines[2] == "meas tran d2 TRIG v(a) VAL=1.2 FALL=1 TARG v(y) VAL=0.9 RISE=1"
    assert lines[3] == "meas tran t2 TRIG v(y) VAL=0.4 RISE=1 TARG v(y) VAL=1.6 RISE=1"
    # end1 = 20 ps + 0.1 ns + 1 ns = 1.12 ns; end2 = 2.22 ns
    assert lines[5] == "meas tran e2 INTEG i(vdd) FROM=1.12e-09 TO=2.22e-09"
    assert lines[6] == "meas tran l1 INTEG i(vload) FROM=2e-11 TO=1.12e-09"
    assert lines[7] == "meas tran l2 INTEG i(vload) FROM=1.12e-09 TO=2.22e-09"
    assert lines[8] == "meas tran q1 INTEG i(vin_a) FROM=2e-11 TO=1.12e-09"
    # the pin's charge until it crosses the output threshold of its own edge: rising to 45 %
    # at 20 ps + 0.45 x 0.1 ns, falling to 55 % at 1.12 ns + 0.45 x 0.1 ns
    assert lines[10] == "meas tran h1 INTEG i(vin_a) FROM=2e-11 TO=6.5e-11"
    assert lines[11] == "meas tran h2 INTEG i(vin_a) FROM=1.12e-09 TO=1.165e-09"
    assert lines[13] == "meas tran v2 FIND v(y) AT=2.22e-09"
    assert [ln.split()[2] for ln in lines] == measure.ARC_NAMES


def test_arc_meas_positive_unate_edge_1_is_the_output_rise():
    pt = measure.ArcPoint(ramp=0.1e-9, win=1e-9, tstop=2.3e-9, tmax=5e-12)
    lines = measure.arc_meas("a", "x", "positive_unate", 2.0, pt, SKEW)
    assert lines[0] == "meas tran d1 TRIG v(a) VAL=0.8 RISE=1 TARG v(x) VAL=0.9 RISE=1"
    assert lines[2] == "meas tran d2 TRIG v(a) VAL=1.2 FALL=1 TARG v(x) VAL=1.1 FALL=1"


def test_arc_meas_non_unate_state_fails():
    pt = measure.ArcPoint(0.1e-9, 1e-9, 2.3e-9, 5e-12)
    with pytest.raises(OlraError, match="non_unate"):
        measure.arc_meas("a", "y", "non_unate", 1.8, pt, TH)


@pytest.mark.parametrize("sense, v1, v2", [
    ("negative_unate", 0.06 * 1.8, 1.8), ("negative_unate", 0.0, 1.8 * 0.94),
    ("positive_unate", 1.8 * 0.94, 0.0), ("positive_unate", 1.8, 0.06 * 1.8)])
def test_output_6_percent_off_the_rail_fails(sense, v1, v2):
    with pytest.raises(OlraError, match="inv_1 A point"):
        measure.check_settled({"v1": v1, "v2": v2}, sense, 1.8, "inv_1 A point (0,0)")


@pytest.mark.parametrize("sense, v1, v2", [
    ("negative_unate", 0.04 * 1.8, 1.8 * 0.96), ("positive_unate", 1.8 * 0.96, 0.04 * 1.8)])
def test_output_4_percent_off_the_rail_passes(sense, v1, v2):
    measure.check_settled({"v1": v1, "v2": v2}, sense, 1.8, "inv_1 A point (0,0)")


def test_check_settled_unknown_sense_fails():
    with pytest.raises(OlraError, match="non_unate"):
        measure.check_settled({"v1": 0.0, "v2": 1.8}, "non_unate", 1.8, "inv_1 A point (0,0)")


def test_delay_threshold_past_100_percent_fails():
    with pytest.raises(OlraError, match="lies outside 0 to 100 %"):
        Thresholds.from_header(replace(HEADER, input_threshold_pct_rise=100.01))


def test_sizing_of_a_strong_two_stage_driver_by_hand():
    # buf_8 at 5 pF, positive sense: 0.05 ns + 0.6931 x 20 kohm x 5 fF (first stage)
    #   + 0.6931 x 2.5 kohm x (5 pF + 40 fF) = 0.05 + 0.06931 + 8.733060 = 8.852370 ns
    pt = measure.sizing(0.06e-9, 5e-12, TH, drive=8, sense="positive_unate")
    assert pt.tmax == pytest.approx(8.852370e-9 / 200, rel=1e-6)
    assert pt.win == pytest.approx(88.52370e-9, rel=1e-6)
    # the same cell on the negative sense has no first stage
    neg = measure.sizing(0.06e-9, 5e-12, TH, drive=8, sense="negative_unate")
    assert pt.win - neg.win == pytest.approx(10 * 0.06931e-9, rel=1e-6)
    # drive 1 is the x1 guess of the first test
    assert measure.sizing(0.06e-9, 5e-15, TH, drive=1).win == pytest.approx(1.8862e-9, rel=1e-12)


@pytest.mark.parametrize("drive, sense", [(0, "negative_unate"), (2.0, "negative_unate"),
                                          (1, "non_unate")])
def test_sizing_with_a_bad_drive_or_sense_fails(drive, sense):
    with pytest.raises(OlraError):
        measure.sizing(0.06e-9, 5e-15, TH, drive=drive, sense=sense)
