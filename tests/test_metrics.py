"""olra.wires.metrics: the seed documents' arithmetic, done again. Lengths in mm for reach, um for wires."""
import math

import pytest

from olra.core.errors import OlraError
from olra.wires import metrics

# Repeater sets (R, C', R_w, C_w). The first is the lecture's gate and metal2 figures in ohm, F
# and um. The second has a large R_w C_w, the third a small one, the fourth is unitless.
REPEATER_SETS = [
    (2.5e3, 2e-15, 0.05 / 0.32, 0.2e-15),
    (1.2e3, 1.1e-15, 3.0, 0.35e-15),
    (8e3, 3.3e-15, 0.02, 0.07e-15),
    (7.0, 0.3, 0.011, 5.0),
]


# Matzke, Will Physical Scalability Sabotage Performance Gains?

def test_reachable_gates_first_generation():
    # 5 mm drive distance on a 16 mm die of 1 M gates: "100,000"
    gates = metrics.reachable_gates(5.0, 16.0, 1e6)
    assert gates == pytest.approx(97_656.25, rel=1e-3)
    assert round(gates, -4) == 100_000


def test_reachable_gates_last_generation():
    # 0.125 mm on a die of four times the area (32 mm side) with 400 M gates: "6,000"
    gates = metrics.reachable_gates(0.125, 16.0 * math.sqrt(4), 400e6)
    assert gates == pytest.approx(6_103.515625, rel=1e-3)
    assert round(gates, -3) == 6_000


def test_drive_region_larger_than_the_die_holds_the_die():
    assert metrics.reachable_gates(20.0, 16.0, 1e6) == 1e6


def test_clock_reach_last_generation():
    # Half of 25 gate delays in wires, 0.125 mm a hop: 12 hops, 1.5 mm, "five percent" of 32 mm
    assert metrics.clock_hops(25, 0.5) == 12
    reach = metrics.clock_reach(25, 0.5, 0.125)
    assert reach == pytest.approx(1.5, rel=1e-12)
    share = metrics.reach_share(reach, 32.0)
    assert share == pytest.approx(0.046875, rel=1e-12)
    assert round(100 * share) == 5


def test_drive_distance_is_almost_a_third_of_the_die():
    assert metrics.reach_share(5.0, 16.0) == pytest.approx(0.3125, rel=1e-12)


# Clock hops in decimal

def test_clock_hops_where_binary_floats_fall_one_short():
    assert int(100 * 0.29) == 28       # 100 x 0.29 is 28.999999999999996 in binary
    assert metrics.clock_hops(100, 0.29) == 29


@pytest.mark.parametrize("gates, share, hops", [
    (100, 0.2999999, 29),               # just below 30
    (100, 0.3, 30),                     # exactly on it
    (25, 0.48, 12),
    (100, 0.57, 57),                    # 56.99999999999999 in binary
    (0, 0.5, 0),
    (25, 0.0, 0),
])
def test_clock_hops_floor(gates, share, hops):
    assert metrics.clock_hops(gates, share) == hops


@pytest.mark.parametrize("gates, share", [
    (-1, 0.5), (25, -0.1), (float("nan"), 0.5), (25, float("nan")),
    (float("inf"), 0.5), (25, 1.5), ("many", 0.5),
])
def test_clock_hops_bad_inputs_fail(gates, share):
    with pytest.raises(OlraError):
        metrics.clock_hops(gates, share)


# Gate density

def test_gate_density():
    assert metrics.gate_density_per_mm2(2.0) == pytest.approx(250_000, rel=1e-12)
    assert metrics.gate_density_per_mm2(2.0, utilisation=1.0) == pytest.approx(500_000, rel=1e-12)


# Weste and Harris, CMOS VLSI Design, Lecture 8: Wires

def test_metal2_example_wire():
    # 5 mm of 0.32 um metal2 at 0.05 ohm/sq and 0.2 fF/um: 781 ohm and 1 pF
    assert metrics.wire_resistance(0.05, 5000.0, 0.32) == pytest.approx(781.25, rel=1e-12)
    assert metrics.wire_capacitance(0.2e-15, 5000.0) == pytest.approx(1e-12, rel=1e-12)


@pytest.mark.parametrize("miller_factor, delay", [(0, 80e-12), (2, 320e-12), (1.5, 260e-12)])
def test_crosstalk_delay_example(miller_factor, delay):
    # 1 kohm driver, 80 fF to ground, 120 fF to the neighbour
    c_effective = metrics.effective_capacitance(80e-15, 120e-15, miller_factor)
    assert metrics.rc_delay(1e3, c_effective) == pytest.approx(delay, rel=1e-12)


def test_empirical_capacitance_by_hand():
    # w/h = 0.0697871, (w/h)^0.25 = 0.5139772, (t/h)^0.5 = 0.4236185
    # 3.9 x 8.85e-3 x (0.0697871 + 0.77 + 1.06 x 0.5139772 + 1.06 x 0.4236185) fF/um
    value = metrics.empirical_capacitance_per_length(0.14, 0.36, 2.0061, k=3.9)
    assert value == pytest.approx(0.0632880379675, rel=1e-9)


def test_empirical_capacitance_scales_with_k():
    low = metrics.empirical_capacitance_per_length(0.14, 0.36, 2.0061, k=3.0)
    high = metrics.empirical_capacitance_per_length(0.14, 0.36, 2.0061)
    assert high / low == pytest.approx(3.9 / 3.0, rel=1e-12)


def test_empirical_capacitance_accuracy_constants():
    assert metrics.EMPIRICAL_CAPACITANCE_ACCURACY == 0.06
    assert metrics.EMPIRICAL_CAPACITANCE_MAX_ASPECT_RATIO == 3.3


@pytest.mark.parametrize("width, thickness, height", [
    (0.0, 0.36, 2.0), (0.14, -0.36, 2.0), (0.14, 0.36, 0.0), (float("nan"), 0.36, 2.0),
])
def test_empirical_capacitance_bad_dimensions_fail(width, thickness, height):
    with pytest.raises(OlraError):
        metrics.empirical_capacitance_per_length(width, thickness, height)


# Repeaters

def test_repeated_wire_delay_by_hand():
    # (1 + 1 x 2 + 2 x 1 + 2^2 / 2) / 2
    assert metrics.repeated_wire_delay_per_length(1, 1, 1, 1, 1, 2) == pytest.approx(3.5)


@pytest.mark.parametrize("values", REPEATER_SETS)
def test_closed_forms_match_the_optimiser(values):
    size, spacing, delay = metrics.optimise_repeaters(*values)
    assert size == pytest.approx(metrics.repeater_size(*values), rel=1e-4)
    assert spacing == pytest.approx(metrics.repeater_spacing(*values), rel=1e-4)
    assert delay == pytest.approx(metrics.repeater_delay_per_length(*values), rel=1e-4)


@pytest.mark.parametrize("values", REPEATER_SETS)
def test_closed_form_delay_is_the_elmore_delay_at_its_optimum(values):
    size = metrics.repeater_size(*values)
    spacing = metrics.repeater_spacing(*values)
    delay = metrics.repeated_wire_delay_per_length(*values, size, spacing)
    assert delay == pytest.approx(metrics.repeater_delay_per_length(*values), rel=1e-12)


@pytest.mark.parametrize("values", REPEATER_SETS)
@pytest.mark.parametrize("size_factor, spacing_factor",
                         [(0.9, 1.0), (1.1, 1.0), (1.0, 0.9), (1.0, 1.1)])
def test_moving_off_the_optimum_is_slower(values, size_factor, spacing_factor):
    size = metrics.repeater_size(*values)
    spacing = metrics.repeater_spacing(*values)
    best = metrics.repeated_wire_delay_per_length(*values, size, spacing)
    moved = metrics.repeated_wire_delay_per_length(*values, size * size_factor,
                                                   spacing * spacing_factor)
    assert moved > best * (1 + 1e-6)


def test_repeater_closed_forms_by_hand():
    # W = sqrt(2.5e3 x 0.2e-15 / (0.15625 x 2e-15)) = 40
    # l/N = sqrt(2 x 2.5e3 x 2e-15 / (0.15625 x 0.2e-15)) = 400 sqrt 2 um
    # t/l = (2 + sqrt 2) x sqrt(2.5e3 x 2e-15 x 0.15625 x 0.2e-15) = (2 + sqrt 2) x 12.5 ps/mm
    values = REPEATER_SETS[0]
    assert metrics.repeater_size(*values) == pytest.approx(40.0, rel=1e-12)
    assert metrics.repeater_spacing(*values) == pytest.approx(400 * math.sqrt(2), rel=1e-12)
    delay_ps_per_mm = metrics.repeater_delay_per_length(*values) * 1e12 * 1e3
    assert delay_ps_per_mm == pytest.approx((2 + math.sqrt(2)) * 12.5, rel=1e-12)


# Bad inputs, one family at a time

GOOD_REPEATER = REPEATER_SETS[0]


@pytest.mark.parametrize("call", [
    lambda: metrics.reachable_gates(0.0, 16.0, 1e6),
    lambda: metrics.reachable_gates(5.0, -16.0, 1e6),
    lambda: metrics.reachable_gates(5.0, 16.0, 0),
    lambda: metrics.reachable_gates(float("nan"), 16.0, 1e6),
    lambda: metrics.clock_reach(25, 0.5, 0.0),
    lambda: metrics.clock_reach(25, -0.5, 0.125),
    lambda: metrics.reach_share(-1.5, 32.0),
    lambda: metrics.reach_share(1.5, 0.0),
    lambda: metrics.gate_density_per_mm2(0.0),
    lambda: metrics.gate_density_per_mm2(-3.75),
    lambda: metrics.gate_density_per_mm2(3.75, utilisation=0.0),
    lambda: metrics.gate_density_per_mm2(3.75, utilisation=1.2),
    lambda: metrics.wire_resistance(0.0, 5000.0, 0.32),
    lambda: metrics.wire_resistance(0.05, -5000.0, 0.32),
    lambda: metrics.wire_resistance(0.05, 5000.0, 0.0),
    lambda: metrics.wire_capacitance(0.2e-15, 0.0),
    lambda: metrics.wire_capacitance(float("nan"), 5000.0),
    lambda: metrics.effective_capacitance(-80e-15, 120e-15, 2),
    lambda: metrics.effective_capacitance(80e-15, -120e-15, 2),
    lambda: metrics.effective_capacitance(80e-15, 120e-15, 2.5),
    lambda: metrics.effective_capacitance(80e-15, 120e-15, -0.5),
    lambda: metrics.effective_capacitance(0.0, 120e-15, 0),
    lambda: metrics.rc_delay(0.0, 80e-15),
    lambda: metrics.rc_delay(1e3, float("inf")),
    lambda: metrics.repeater_spacing(0.0, *GOOD_REPEATER[1:]),
    lambda: metrics.repeater_size(GOOD_REPEATER[0], -1e-15, *GOOD_REPEATER[2:]),
    lambda: metrics.repeater_delay_per_length(*GOOD_REPEATER[:2], float("nan"), GOOD_REPEATER[3]),
    lambda: metrics.optimise_repeaters(*GOOD_REPEATER[:3], 0.0),
    lambda: metrics.repeated_wire_delay_per_length(*GOOD_REPEATER, 0.0, 500.0),
    lambda: metrics.repeated_wire_delay_per_length(*GOOD_REPEATER, 40.0, -500.0),
])
def test_bad_inputs_fail(call):
    with pytest.raises(OlraError):
        call()
