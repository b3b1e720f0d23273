"""olra.cells.tables: raw measurements to Liberty groups.

MADE is a made-up 2x2 arc (vdd 2.0 V, slew_derate_from_library 0.5) with two side states whose
delays cross: at each point the slower state has the smaller transition and the smaller energy,
so a table filled per field from different states shows. Every expected number is a hand
calculation. The fixture tests/cases/units/inv_1_plain_tt_2x2.json is cut from the OLRA run
`olra characterise --cell inv_1 --variant plain`.
"""
import copy
import json
from pathlib import Path

import pytest

from olra.cells import liberty_model, tables
from olra.core import kit
from olra.core.errors import OlraError

FIXTURE = Path(__file__).parent / "cases" / "units" / "inv_1_plain_tt_2x2.json"
PS, FC = 1e-12, 1e-15


def pt(d1, t1, e1, d2, t2, e2, q1=-2.0, q2=2.0, l1=0.0, l2=0.0, h1=-0.8, h2=1.2):
    """A point in ps and fC; ramp + win = 1 ns."""
    return {"d1": d1 * PS, "t1": t1 * PS, "e1": e1 * FC, "d2": d2 * PS, "t2": t2 * PS,
            "e2": e2 * FC, "l1": l1 * FC, "l2": l2 * FC, "q1": q1 * FC, "q2": q2 * FC,
            "h1": h1 * FC, "h2": h2 * FC, "v1": 0.0, "v2": 2.0, "ramp": 0.1e-9, "win": 0.9e-9}


def settle_loads(grid, loads_ff, vdd, rise_edge):
    """Each point's load charge: C x vdd into the load on the output rise, out of it on the fall."""
    for row in grid:
        for point, load in zip(row, loads_ff):
            rise, fall = ("l1", "l2") if rise_edge == 1 else ("l2", "l1")
            point[rise], point[fall] = load * vdd * FC, -load * vdd * FC
    return grid


# negative_unate: edge 1 (d1, t1, e1) is the output fall, edge 2 the output rise.
# cell_fall: state 0 slower on row 0, state 1 on row 1;
# cell_rise: state 0 slower on column 0, state 1 on column 1.
S0 = [[pt(50, 10, -1.0, 60, 12, -3.0), pt(50, 10, -1.0, 20, 30, -6.0)],
      [pt(20, 30, -2.0, 60, 12, -3.0), pt(20, 30, -2.0, 20, 30, -6.0)]]
S1 = [[pt(40, 15, -1.5, 50, 16, -4.0), pt(40, 15, -1.5, 70, 8, -5.0)],
      [pt(45, 5, -0.5, 50, 16, -4.0), pt(45, 5, -0.5, 70, 8, -5.0)]]
S0, S1 = (settle_loads(grid, (0.5, 1.0), 2.0, rise_edge=2) for grid in (S0, S1))
ARC = {"output": "Y", "pin": "A", "function": "!A", "timing_sense": "negative_unate",
       "states": [{"side": {"B": 0}, "sense": "negative_unate"},
                  {"side": {"B": 1}, "sense": "negative_unate"}],
       "index_1": [0.1, 0.2], "index_2": [0.0005, 0.001], "points": [S0, S1]}
# Leakage: state 0 (B=0) 2.0 V x (1 + 3) / 2 nA = 4 nW, 4e-18 J over 1 ns; state 1 6 nW, 6e-18 J.
LEAK = [{"state": {"A": a, "B": b}, "when": f"{'' if a else '!'}A&{'' if b else '!'}B",
         "ileak": i * 1e-9} for (a, b), i in {(0, 0): 1, (1, 0): 3, (0, 1): 2, (1, 1): 4}.items()]
# Output thresholds unequal on purpose: a pin rising to 50 % has taken its charge over 1.0 V, a
# pin falling to 25 % over 1.5 V.
MADE = {"cell": "sky130_fd_sc_hd__inv_1", "vdd": 2.0,
        "thresholds": {"derate": 0.5, "output_rise": 0.5, "output_fall": 0.25},
        "inputs": ["A", "B"], "outputs": ["Y"], "arcs": [ARC], "leakage": LEAK}


def approx(rows):
    return tuple(tuple(pytest.approx(x, rel=1e-9) for x in row) for row in rows)


# ---------------------------------------------------------------- edges, slowest, leak_power

def test_edges_positive_unate_rise_is_edge_1_negative_unate_rise_is_edge_2():
    p = {"d1": 1, "t1": 2, "e1": 3, "d2": 4, "t2": 5, "e2": 6, "l1": 7, "l2": 8}
    assert tables.edges(p, "positive_unate") == {"rise": (1, 2, 3, 7), "fall": (4, 5, 6, 8)}
    assert tables.edges(p, "negative_unate") == {"rise": (4, 5, 6, 8), "fall": (1, 2, 3, 7)}
    with pytest.raises(OlraError, match="non_unate"):
        tables.edges(p, "non_unate")


def test_slowest_picks_the_greatest_delay_in_both_orders():
    assert tables.slowest([(2.0, 0.1), (1.0, 0.9)]) == 0
    assert tables.slowest([(1.0, 0.9), (2.0, 0.1)]) == 1
    assert tables.slowest([(1.0, "a"), (1.0, "b")]) == 0
    with pytest.raises(OlraError, match="no side state"):
        tables.slowest([])


def test_leak_power_and_missing_state():
    assert tables.leak_power(MADE, {"B": 1, "A": 1}) == pytest.approx(8e-9)    # 2.0 V x 4 nA
    with pytest.raises(OlraError, match="no leakage for state !A&!C"):
        tables.leak_power(MADE, {"A": 0, "C": 0})


# ---------------------------------------------------------------- arc_tables

def test_arc_tables_take_every_entry_from_the_slowest_state():
    timing, power = tables.arc_tables(MADE, ARC)
    assert (timing.related_pin, timing.timing_sense) == ("A", "negative_unate")
    # fall: rows 0 state 0, row 1 state 1.  rise: column 0 state 0, column 1 state 1.
    assert timing.cell_fall.values == approx([[0.050, 0.050], [0.045, 0.045]])
    assert timing.fall_transition.values == approx([[0.020, 0.020], [0.010, 0.010]])  # t / 0.5
    assert timing.cell_rise.values == approx([[0.060, 0.070], [0.060, 0.070]])
    assert timing.rise_transition.values == approx([[0.024, 0.016], [0.024, 0.016]])
    assert timing.cell_rise.index_1 == (0.1, 0.2) and timing.cell_rise.index_2 == (0.0005, 0.001)


def test_load_energy_comes_off_rise_power_only():
    _, power = tables.arc_tables(MADE, ARC)
    # fall: 2.0 V x 1.0 fC - 0.004 fJ = 1.996 fJ (state 0); 2.0 V x 0.5 fC - 0.006 fJ = 0.994 fJ
    assert power.fall_power.values == approx([[1.996e-3, 1.996e-3], [0.994e-3, 0.994e-3]])
    # rise: 2.0 V x 3 fC - 0.004 fJ - 2.0 V x 1 fC into the load = 3.996 fJ (state 0);
    #       2.0 V x 5 fC - 0.006 fJ - 2.0 V x 2 fC into the load = 5.994 fJ (state 1)
    assert power.rise_power.values == approx([[3.996e-3, 5.994e-3], [3.996e-3, 5.994e-3]])


def test_rise_power_takes_off_the_charge_measured_into_the_load():
    """A load 1 % short of its rail at the window's end took 1 % less charge, and that charge
    alone comes off: 2.0 V x 3 fC - 0.004 fJ - 2.0 V x 0.99 fC = 4.016 fJ."""
    arc = copy.deepcopy(ARC)
    arc["points"][0][0][0]["l2"] = 0.99 * FC
    _, power = tables.arc_tables(MADE, arc)
    assert power.rise_power.values[0][0] == pytest.approx(4.016e-3, rel=1e-9)


def test_arc_tables_positive_unate_rise_is_edge_1():
    arc = copy.deepcopy(ARC)
    for st in arc["states"]:
        st["sense"] = "positive_unate"
    for grid in arc["points"]:
        settle_loads(grid, (0.5, 1.0), 2.0, rise_edge=1)
    timing, power = tables.arc_tables(MADE, arc)
    assert timing.cell_rise.values == approx([[0.050, 0.050], [0.045, 0.045]])
    assert timing.cell_fall.values == approx([[0.060, 0.070], [0.060, 0.070]])
    # rise (0,0), state 0: 2.0 V x 1.0 fC - 0.004 fJ - 0.5 fF x 4 V^2 = -0.004 fJ
    assert power.rise_power.values[0][0] == pytest.approx(-0.004e-3, rel=1e-9)
    # fall (0,1), state 1: 2.0 V x 5 fC - 0.006 fJ = 9.994 fJ, no load term
    assert power.fall_power.values[0][1] == pytest.approx(9.994e-3, rel=1e-9)


def test_unmeasured_point_fails():
    arc = copy.deepcopy(ARC)
    arc["points"][1][0][1] = None
    with pytest.raises(OlraError, match=r"A: point \(0,1\) not measured"):
        tables.arc_tables(MADE, arc)


# ---------------------------------------------------------------- pin_capacitance, cell_group

def with_q(q, h=None):
    """MADE with q1, q2 (fC) per state and point, q[s] = ((q1, q2) x 4 points), and h1, h2 the
    same way where given."""
    data = copy.deepcopy(MADE)
    for key, values in (("q", q), ("h", h)):
        for s, pairs in enumerate(values or ()):
            for k, (first, second) in enumerate(pairs):
                p = data["arcs"][0]["points"][s][k // 2][k % 2]
                p[f"{key}1"], p[f"{key}2"] = first * FC, second * FC
    return data


def test_pin_capacitance_mean_over_grid_largest_state_each_edge():
    # whole swing: rise state 0 mean 2 fC, state 1 4 fC; fall state 0 4 fC, state 1 1 fC; / 2.0 V
    # to the threshold: rise state 0 mean 1.7 fC, state 1 1.6 fC over 1.0 V; fall state 0 mean
    # 2.4 fC, state 1 2.7 fC over 1.5 V. Rise 1.7 + 0.44 x (2 - 1.7) = 1.832 fF, fall
    # 1.8 + 0.44 x (2 - 1.8) = 1.888 fF, both above the floor, 2 fF / 1.34
    q = [[(-1, 4), (-3, 4), (-1, 4), (-3, 4)], [(-4, 1), (-4, 1), (-4, 1), (-4, 1)]]
    h = [[(-1.4, 2.4), (-2.0, 2.4), (-1.4, 2.4), (-2.0, 2.4)], [(-1.6, 2.5), (-1.6, 2.9)] * 2]
    pin = tables.pin_capacitance(with_q(q, h), "A")
    assert (pin.capacitance, pin.rise_capacitance, pin.fall_capacitance) == (
        pytest.approx(2.0e-3), pytest.approx(1.832e-3), pytest.approx(1.888e-3))
    assert tables.pin_capacitance(with_q(q[::-1], h[::-1]), "A") == pin


def test_pin_capacitance_takes_each_edge_over_its_own_swing():
    # whole charge 2 fC over 2.0 V is 1 fF on both edges; to the threshold 0.9 fC over 1.0 V and
    # 1.35 fC over 1.5 V, both 0.9 fF: 0.9 + 0.44 x 0.1 = 0.944 fF
    pin = tables.pin_capacitance(with_q([[(-2, 2)] * 4] * 2, [[(-0.9, 1.35)] * 4] * 2), "A")
    assert (pin.rise_capacitance, pin.fall_capacitance) == (pytest.approx(0.944e-3),
                                                           pytest.approx(0.944e-3))
    # fall 1.2 fC over 1.5 V = 0.8 fF: 0.8 + 0.44 x 0.2 = 0.888 fF
    pin = tables.pin_capacitance(with_q([[(-2, 2)] * 4] * 2, [[(-0.9, 1.2)] * 4] * 2), "A")
    assert pin.fall_capacitance == pytest.approx(0.888e-3)


@pytest.mark.parametrize("whole, to_threshold, want", [
    # whole rise 2.4 fC, fall 2 fC over 2.0 V (1.2 and 1 fF); to the threshold 1.0 fF (1.0 fC
    # over 1.0 V) and 0.95 fF (1.425 fC over 1.5 V): 1.0 + 0.44 x 0.2 = 1.088 fF and
    # 0.95 + 0.44 x 0.05 = 0.972 fF, above the floor of 1.2 / 1.34 = 0.8955 fF
    ((-2.4, 2.0), (-1.0, 1.425), (1.088, 0.972)),
    ((-2.0, 2.4), (-0.95, 1.5), (0.972, 1.088)),
])
def test_late_share_takes_each_edge_own_whole_charge(whole, to_threshold, want):
    pin = tables.pin_capacitance(with_q([[whole] * 4] * 2, [[to_threshold] * 4] * 2), "A")
    assert (pin.capacitance, pin.rise_capacitance, pin.fall_capacitance) == (
        pytest.approx(1.2e-3), pytest.approx(want[0] * 1e-3), pytest.approx(want[1] * 1e-3))


@pytest.mark.parametrize("rise_fc, fall_fc, want_rise, want_fall", [
    # whole charge 2 fC over 2.0 V is 1 fF; the floor is 1 / 1.34 = 0.746269 fF, which a
    # threshold charge below (0.746269 - 0.44) / 0.56 = 0.546909 fF reaches
    (0.50, 1.1, 1 / 1.34, 0.850667),       # rise 0.5 + 0.44 x 0.5 = 0.72 fF: held at the floor
    (0.90, 0.75, 0.944, 1 / 1.34),         # fall 0.5 fF over 1.5 V: held
    (0.548214, 0.822321, 0.747, 0.747),    # just above the floor on both edges: kept
    (0.546429, 0.819643, 1 / 1.34, 1 / 1.34),  # 0.746 fF on both: held
])
def test_pin_capacitance_is_held_within_the_signoff_factor(rise_fc, fall_fc, want_rise,
                                                           want_fall):
    data = with_q([[(-2, 2)] * 4] * 2, [[(-rise_fc, fall_fc)] * 4] * 2)
    pin = tables.pin_capacitance(data, "A")
    assert pin.capacitance == pytest.approx(1e-3)
    assert (pin.rise_capacitance, pin.fall_capacitance) == (pytest.approx(want_rise * 1e-3,
                                                                          rel=1e-5),
                                                           pytest.approx(want_fall * 1e-3,
                                                                         rel=1e-5))
    assert pin.capacitance / min(pin.rise_capacitance, pin.fall_capacitance) <= 1.34 + 1e-12


def test_pin_capacitance_no_arc_or_not_positive_fails():
    with pytest.raises(OlraError, match="no arc from pin B"):
        tables.pin_capacitance(MADE, "B")
    with pytest.raises(OlraError, match="not positive"):
        tables.pin_capacitance(with_q([[(1, 2)] * 4, [(1, 2)] * 4]), "A")
    with pytest.raises(OlraError, match="not positive"):
        tables.pin_capacitance(with_q([[(-2, 2)] * 4] * 2, [[(-1, 0)] * 4] * 2), "A")


def test_pin_capacitance_without_the_threshold_charge_fails():
    data = copy.deepcopy(MADE)
    del data["arcs"][0]["points"][1][1][0]["h2"]
    with pytest.raises(OlraError, match="no charge to the delay threshold"):
        tables.pin_capacitance(data, "A")


def test_cell_group_of_made_arc(monkeypatch):
    monkeypatch.setattr(kit, "cell_area", lambda cell: 1.0)
    # B has no arc in MADE, so its pin capacitance is stood in for; A's is measured.
    real = tables.pin_capacitance
    monkeypatch.setattr(tables, "pin_capacitance", lambda data, pin: real(data, pin)
                        if pin == "A" else liberty_model.InputPin(pin, 1e-3, 1e-3, 1e-3))
    cell = tables.cell_group(MADE)
    out = cell.output_pins[0]
    assert (out.name, out.function, out.max_capacitance) == ("Y", "!A", 0.001)
    assert [x.value for x in cell.leakage_power] == pytest.approx([2.0, 6.0, 4.0, 8.0])  # nW
    assert cell.cell_leakage_power == pytest.approx(5.0)


def test_cell_group_with_missing_leakage_states_fails(monkeypatch):
    monkeypatch.setattr(kit, "cell_area", lambda cell: 1.0)
    with pytest.raises(OlraError, match="4 leakage states, 2 input states"):
        tables.cell_group({**MADE, "inputs": ["A"]})


# ---------------------------------------------------------------- the fixture from an OLRA run

def put(tmp_path, text):
    path = tmp_path / "char" / "plain" / "tt" / "sky130_fd_sc_hd__inv_1.json"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def test_fixture_from_olra_run(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "cell_area", lambda cell: 1.0)
    put(tmp_path, FIXTURE.read_text())
    cell = tables.cell_group(tables.load_char("plain", "tt", "inv_1", tmp_path))
    timing = cell.output_pins[0].timing[0]
    assert timing.cell_fall.values[0][0] == pytest.approx(0.0102667)      # d1 10.2667 ps
    assert timing.cell_rise.values[1][1] == pytest.approx(2.047768)       # d2 2.047768 ns
    assert timing.rise_transition.values[0][1] == pytest.approx(1.907456)  # t2 / derate 1.0
    assert cell.input_pins[0].capacitance > 0


def test_load_char_missing_file_fails(tmp_path):
    with pytest.raises(OlraError, match="no characterisation .*run `olra characterise` first"):
        tables.load_char("plain", "tt", "inv_1", tmp_path)


def test_load_char_not_json_fails(tmp_path):
    put(tmp_path, FIXTURE.read_text()[:-40])
    with pytest.raises(OlraError, match="not JSON"):
        tables.load_char("plain", "tt", "inv_1", tmp_path)


def test_load_char_missing_key_fails(tmp_path):
    data = json.loads(FIXTURE.read_text())
    del data["leakage"]
    put(tmp_path, json.dumps(data))
    with pytest.raises(OlraError, match="no 'leakage'"):
        tables.load_char("plain", "tt", "inv_1", tmp_path)


# ---------------------------------------------------------------- the new cell kinds

MUX_LEAK = [{"state": dict(zip(("A0", "A1", "S"), bits)), "when": "", "ileak": 1e-9}
            for bits in __import__("itertools").product((0, 1), repeat=3)]
MUX = {"cell": "sky130_fd_sc_hd__mux2i_1", "vdd": 2.0, "thresholds": {"derate": 0.5},
       "inputs": ["A0", "A1", "S"], "outputs": ["Y"], "leakage": MUX_LEAK}


def select_arc(first, second):
    """mux2i_1 S->Y: with A0=0, A1=1 Y falls as S rises (negative); with A0=1, A1=0 Y rises."""
    states = [{"side": {"A0": 0, "A1": 1}, "sense": "negative_unate"},
              {"side": {"A0": 1, "A1": 0}, "sense": "positive_unate"}]
    points = [first, second]
    return {"output": "Y", "pin": "S", "function": "(!A0&!S) | (!A1&S)",
            "timing_sense": "non_unate", "states": states, "index_1": [0.1],
            "index_2": [0.001], "points": [[[p]] for p in points]}


@pytest.mark.parametrize("order", [0, 1])
def test_non_unate_select_takes_each_edge_from_the_slower_data_state(order):
    # negative state: S rising gives the Y fall (edge 1, 50 ps); S falling gives the Y rise (80 ps).
    # positive state: S rising gives the Y rise (edge 1, 90 ps); S falling gives the Y fall (40 ps).
    negative = pt(50, 10, -1.0, 80, 12, -3.0)
    positive = pt(90, 14, -2.0, 40, 9, -1.0)
    arc = select_arc(negative, positive)
    if order:
        arc["states"].reverse()
        arc["points"].reverse()
    got = tables.point_values(MUX, arc, [p[0][0] for p in arc["points"]])
    assert got["cell_rise"] == pytest.approx(0.090)          # positive state, edge 1
    assert got["rise_transition"] == pytest.approx(0.028)    # 14 ps / 0.5
    assert got["cell_fall"] == pytest.approx(0.050)          # negative state, edge 1
    assert got["fall_transition"] == pytest.approx(0.020)


A22_LEAK = [{"state": dict(zip(("A1", "A2", "B1", "B2"), bits)), "when": "", "ileak": 1e-9}
            for bits in __import__("itertools").product((0, 1), repeat=4)]
A22 = {"cell": "sky130_fd_sc_hd__a22oi_1", "vdd": 2.0, "thresholds": {"derate": 0.5},
       "inputs": ["A1", "A2", "B1", "B2"], "outputs": ["Y"], "leakage": A22_LEAK}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_a22oi_takes_the_slowest_of_three_side_states_in_any_order(order):
    sides = [{"A2": 1, "B1": 0, "B2": 0}, {"A2": 1, "B1": 0, "B2": 1}, {"A2": 1, "B1": 1, "B2": 0}]
    # fall slowest in state 1 (70 ps), rise slowest in state 2 (95 ps)
    points = [pt(40, 10, -1.0, 60, 11, -2.0), pt(70, 13, -1.0, 65, 12, -2.0),
              pt(55, 12, -1.0, 95, 17, -2.0)]
    arc = {"output": "Y", "pin": "A1", "function": "x", "timing_sense": "negative_unate",
           "states": [{"side": sides[k], "sense": "negative_unate"} for k in order],
           "index_1": [0.1], "index_2": [0.001], "points": [[[points[k]]] for k in order]}
    got = tables.point_values(A22, arc, [p[0][0] for p in arc["points"]])
    assert got["cell_fall"] == pytest.approx(0.070)
    assert got["fall_transition"] == pytest.approx(0.026)
    assert got["cell_rise"] == pytest.approx(0.095)
    assert got["rise_transition"] == pytest.approx(0.034)
