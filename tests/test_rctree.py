"""RC trees: path R, total C, Elmore delay and admittance moments against closed forms; garbled trees fail."""
import math

import pytest

from olra.core.errors import OlraError
from olra.wires import rctree


def branched():
    # d -100- a -200- b, a -300- c
    return rctree.RCTree("d", [("d", "a", 100.0), ("a", "b", 200.0), ("a", "c", 300.0)],
                         {"a": 1e-15, "b": 2e-15, "c": 4e-15}, "branched")


def test_chain_against_closed_forms():
    tree = rctree.chain([100.0, 200.0], [1e-15, 2e-15, 3e-15])
    assert tree.r_path("n2") == 300.0
    assert tree.c_total() == pytest.approx(6e-15, rel=1e-12)
    assert tree.elmore("n2") == pytest.approx(100 * 5e-15 + 200 * 3e-15, rel=1e-12)
    assert tree.elmore("n1") == pytest.approx(100 * 5e-15, rel=1e-12)
    assert rctree.chain_load(tree) == "n2"


def test_branch_shares_only_the_common_path():
    tree = branched()
    assert tree.shared("c", "b") == 100.0
    assert tree.shared("b", "b") == 300.0
    assert tree.elmore("b") == pytest.approx(100 * 7e-15 + 200 * 2e-15, rel=1e-12)
    assert tree.elmore("c") == pytest.approx(100 * 7e-15 + 300 * 4e-15, rel=1e-12)
    assert tree.path("c") == ["d", "a", "c"]


def test_admittance_moments_of_one_rc():
    # Y(s) = sC / (1 + sRC) = sC - s^2 R C^2 + s^3 R^2 C^3
    r, c = 1e3, 1e-12
    tree = rctree.RCTree("d", [("d", "x", r)], {"x": c})
    y1, y2, y3 = tree.admittance_moments(3)
    assert y1 == pytest.approx(c, rel=1e-12)
    assert y2 == pytest.approx(-r * c * c, rel=1e-12)
    assert y3 == pytest.approx(r * r * c ** 3, rel=1e-12)


def test_first_node_moment_is_minus_elmore():
    tree = branched()
    m = tree.node_moments(2)
    for node in ("a", "b", "c"):
        assert m[1][node] == pytest.approx(-tree.elmore(node), rel=1e-12)


def test_uniform_wire_elmore_is_half_rc():
    for segments in (1, 2, 100):
        tree = rctree.uniform(2000.0, 300e-15, segments)
        load = rctree.chain_load(tree)
        assert tree.r_path(load) == pytest.approx(2000.0, rel=1e-12)
        assert tree.c_total() == pytest.approx(300e-15, rel=1e-12)
        assert tree.elmore(load) == pytest.approx(0.5 * 2000.0 * 300e-15, rel=1e-12)


def test_scaled_tree_scales_elmore():
    tree = branched()
    assert tree.scaled(3.0).elmore("b") == pytest.approx(3 * tree.elmore("b"), rel=1e-12)


@pytest.mark.parametrize("resistors, caps, message", [
    ([("d", "a", -1.0)], {}, "every R must be positive"),
    ([("d", "a", 0.0)], {}, "every R must be positive"),
    ([("d", "a", math.nan)], {}, "every R must be positive"),
    ([("d", "a", 1.0), ("a", "b", 1.0), ("b", "d", 1.0)], {}, "closes a cycle"),
    ([("d", "a", 1.0), ("d", "a", 2.0)], {}, "closes a cycle"),
    ([("d", "d", 1.0)], {}, "loops from d to itself"),
    ([("d", "a", 1.0), ("x", "y", 1.0)], {}, "no path to the driver"),
    ([("d", "a", 1.0)], {"z": 1e-15}, "no path to the driver"),
    ([("d", "a", 1.0)], {"a": -1e-15}, "not negative"),
    ([("x", "a", 1.0)], {}, "driver node d has no resistor"),
    ([], {}, "no resistor"),
])
def test_garbled_tree_fails(resistors, caps, message):
    with pytest.raises(OlraError, match=message):
        rctree.RCTree("d", resistors, caps, "garbled")


def test_unknown_node_fails():
    with pytest.raises(OlraError, match="no node q"):
        branched().r_path("q")


def test_chain_needs_one_more_cap_than_resistors():
    with pytest.raises(OlraError, match="need 3 capacitances"):
        rctree.chain([1.0, 2.0], [1e-15, 1e-15])


@pytest.mark.parametrize("r, c", [(0.0, 1e-15), (-1.0, 1e-15), (1.0, -1e-15), (1.0, math.inf)])
def test_bad_uniform_wire_fails(r, c):
    with pytest.raises(OlraError):
        rctree.uniform(r, c)
