"""The kit comparison: relative errors at OLRA's points against the kit's table, interpolated."""
import pytest

from olra.cells import compare
from olra.cells.nldm import Table
from olra.core.errors import OlraError

KIT = Table((0.1, 0.3), (0.01, 0.05), ((1.0, 3.0), (2.0, 6.0)), "kit test")


def test_errors_on_and_between_the_kit_points():
    ours = Table((0.1, 0.2), (0.01, 0.03), ((1.1, 2.0), (1.0, 4.0)))
    # kit at (0.2, 0.01) = 1.5; at (0.1, 0.03) = 2.0; at (0.2, 0.03) = (2.0 + 4.0) / 2 = 3.0
    got = compare.errors_of(ours, KIT)
    assert got == pytest.approx([0.1, 0.0, -1 / 3, 1 / 3])


def test_median_abs_takes_the_middle_of_the_magnitudes():
    assert compare.median_abs([-0.3, 0.1, 0.2]) == pytest.approx(0.2)
    assert compare.median_abs([0.2, 0.1, -0.3]) == pytest.approx(0.2)


def test_median_of_nothing_fails():
    with pytest.raises(OlraError, match="no entries"):
        compare.median_abs([])


def test_zero_kit_entry_fails():
    zero = Table((0.1, 0.3), (0.01, 0.05), ((0.0, 3.0), (2.0, 6.0)), "kit zero")
    with pytest.raises(OlraError, match="is zero"):
        compare.errors_of(Table((0.1, 0.2), (0.01, 0.03), ((1, 1), (1, 1))), zero)


def test_worst_kit_timing_takes_the_slower_group_at_each_point(monkeypatch):
    from types import SimpleNamespace as NS
    a = Table((0.1, 0.3), (0.01, 0.05), ((1.0, 5.0), (2.0, 6.0)), "kit a")
    b = Table((0.1, 0.3), (0.01, 0.05), ((2.0, 4.0), (1.0, 7.0)), "kit b")
    for order in ((a, b), (b, a)):
        groups = tuple(NS(cell_rise=t) for t in order)
        monkeypatch.setattr(compare.liberty_model, "arc_timings", lambda *args, g=groups: g)
        got = compare.worst_kit_timing(None, "Y", "S", "cell_rise")
        assert got.values == ((2.0, 5.0), (2.0, 7.0))
