"""The chain: session, searches, intrinsic delay and drive on made-up inputs: the bisection, the closed form,
the side state of each edge, the measurement lines, the figures, and missing or garbled inputs."""
import json
import math
import shutil
from pathlib import Path

import pytest

from olra.cells import liberty_model, nldm, tables
from olra.chain import deck, drive, intrinsic, results, search, session
from olra.core import liberty_header
from olra.core.corner import resolve
from olra.core.errors import OlraError
from olra.core.measure import ArcPoint, Thresholds
from olra.core.spice import spice_number

ROOT = Path(__file__).parent.parent
BUILD = ROOT / "build"
CI_CELLS = ["inv_1", "clkbuf_4", "buf_8", "nand3_2", "mux2i_1", "nor2_1", "and2_2"]
TH = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)


# ---------------------------------------------------------------- bisection


def square(x):
    return float(x * x)


@pytest.mark.parametrize("lo, hi", [(1.0, 2.0), (2.0, 1.0)])
def test_bisection_stops_within_half_a_percent_in_either_bracket_order(lo, hi):
    got = search.bisect(square, lo, hi, 2.0, "square")
    assert got.hi - got.lo <= 0.005 * got.root
    assert abs(got.root - math.sqrt(2)) <= 0.005 * math.sqrt(2)
    assert got.iterations <= 30 and len(got.evaluations) == got.iterations + 2
    assert got == search.bisect(square, 1.0, 2.0, 2.0, "square")


def _needs(hi):
    return search.bisect(float, 0.5, hi, 1.0, "line", max_iterations=1000).iterations


def test_a_search_that_needs_31_iterations_fails_on_the_count():
    his = [2.0 ** (k / 8) for k in range(8, 400)]
    hi_31 = next(h for h in his if _needs(h) == 31)
    hi_30 = next(h for h in his if _needs(h) == 30)
    assert search.bisect(float, 0.5, hi_30, 1.0, "line").iterations == 30
    with pytest.raises(OlraError, match="line: no stop within 30 iterations"):
        search.bisect(float, 0.5, hi_31, 1.0, "line")


@pytest.mark.parametrize("target", [0.9, 4.1, 1.0, 4.0])
def test_no_bracket_fails(target):
    with pytest.raises(OlraError, match="square: no bracket"):
        search.bisect(square, 1.0, 2.0, target, "square")


def test_a_function_that_falls_in_the_bracket_fails():
    def dip(x):
        return float(x if x <= 1.5 else x - 0.4)
    with pytest.raises(OlraError, match="dip: t_w does not rise with L: .* at 1.5 um, .* at 1.75 um"):
        search.bisect(dip, 1.0, 2.0, 1.55, "dip")


@pytest.mark.parametrize("lo, hi, target", [(0.0, 2.0, 1.0), (1.0, 1.0, 1.0), (1.0, 2.0, math.nan)])
def test_an_empty_or_garbled_bracket_fails(lo, hi, target):
    with pytest.raises(OlraError, match="x: "):
        search.bisect(square, lo, hi, target, "x")


def test_a_result_that_is_no_number_fails():
    with pytest.raises(OlraError, match=r"t_w at 2 um is nan"):
        search.bisect(lambda x: math.nan if x > 1.5 else x, 1.0, 2.0, 1.2, "nan")


# ---------------------------------------------------------------- bracketing by doubling


def test_search_doubles_up_or_halves_down_to_the_same_root():
    for start in (1.0, 100.0):
        got = search.search(square, start, 10.0, "square", search.SPLIT)
        assert abs(got.root - math.sqrt(10)) <= 0.005 * math.sqrt(10)
        assert got.hi / got.lo <= 2


def test_search_that_starts_on_the_root_stops_there():
    got = search.search(float, 4.0, 4.0, "line", search.SPLIT)
    assert (got.root, got.iterations, got.evaluations) == (4.0, 0, ((4.0, 4.0),))


@pytest.mark.parametrize("start", [1.0, 16.0])
def test_search_that_steps_onto_the_root_stops_there(start):
    got = search.search(float, start, 4.0, "line", search.SPLIT)
    assert got.root == 4.0 and got.iterations == 0


def test_far_transition_is_the_worse_edge_over_the_derate():
    half = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 0.5)
    got = {"rise": {"far_slew_s": 1e-9}, "fall": {"far_slew_s": 0.4e-9}}
    assert search.far_transition(half, got) == pytest.approx(2e-9)
    swapped = {"rise": got["fall"], "fall": got["rise"]}
    assert search.far_transition(TH, swapped) == pytest.approx(1e-9)


def test_search_runs_each_length_once():
    calls = []

    def counted(x):
        calls.append(x)
        return float(x)
    search.search(counted, 1.0, 5.0, "line", search.SPLIT)
    assert len(calls) == len(set(calls))


@pytest.mark.parametrize("start, target", [(1.0, 4096.5), (1.0, 1 / 8192 - 1e-9)])
def test_search_past_its_count_of_steps_fails(start, target):
    # 12 steps reach 4096 (or 1 / 4096); the target lies one step further
    with pytest.raises(OlraError, match="line: no bracket within 12"):
        search.search(float, start, target, "line", search.SPLIT)
    nearer = 4095.5 if target > 1 else 1 / 4096 + 1e-9
    assert search.search(float, start, nearer, "line", search.SPLIT).root == pytest.approx(
        nearer, rel=0.005)


def test_search_over_a_function_that_falls_fails():
    with pytest.raises(OlraError, match="dip: t_w / gate delay does not rise with L"):
        search.search(lambda x: float(1 / x), 1.0, 0.1, "dip", search.CROSSING)


def test_split_even_against_the_elmore_closed_form():
    # A linear driver R with its own C0, t0 of fixed delay and a wire into Cin, by Elmore:
    # D(L) = t0 + R (C0 + Cin) + R c L + r c L^2 / 2 + r L Cin, so D(L) - 2 D(L / 2) =
    # r c L^2 / 4 - t0 - R (C0 + Cin), and L_s = 2 sqrt((t0 + R (C0 + Cin)) / (r c)).
    # R 5 kohm, C0 = Cin = 2 fF, t0 10 ps, r 0.9 ohm/um, c 0.08 fF/um: 30 ps over
    # 7.2e-17 s/um^2 is 416,667 um^2, so L_s = 2 x 645.5 = 1291.0 um.
    big_r, c0, c_in, t0, r, c = 5e3, 2e-15, 2e-15, 10e-12, 0.9, 0.08e-15

    def elmore(length):
        return (t0 + big_r * (c0 + c_in) + big_r * c * length + r * c * length ** 2 / 2
                + r * length * c_in)
    got = search.split_even(elmore, 100.0, "elmore", resolution=0.0)
    assert got.root == pytest.approx(1291.0, rel=0.005)
    # at the search's resolution the ratio is within 1e-3 of 1; its slope here is 2 t0' /
    # (3 t0' + R c L) = 0.1 a unit of relative L (t0' = 30 ps), so L_s lies within 1 %
    coarse = search.split_even(elmore, 100.0, "elmore")
    assert coarse.root == pytest.approx(1291.0, rel=0.011)
    assert elmore(coarse.root) / (2 * elmore(coarse.root / 2)) == pytest.approx(1.0, abs=1e-3)


def test_a_dip_within_the_resolution_passes_and_one_just_past_it_fails():
    search.check_rising([(1.0, 1.0), (2.0, 0.9995)], "flat", search.SPLIT, 5e-4)
    with pytest.raises(OlraError, match="flat: delay.* does not rise with L"):
        search.check_rising([(1.0, 1.0), (2.0, 0.99949)], "flat", search.SPLIT, 5e-4)
    with pytest.raises(OlraError, match="does not rise"):
        search.check_rising([(1.0, 1.0), (2.0, 1.0)], "flat", search.SPLIT)


@pytest.mark.parametrize("rise, fall, edge", [(2.0, 3.0, "fall"), (3.0, 2.0, "rise"),
                                              (2.0, 2.0, "rise")])
def test_the_worse_edge_is_the_slower_stage_in_either_order(rise, fall, edge):
    assert search.slower({"rise": rise, "fall": fall}) == edge


def test_split_even_of_a_stage_delay_that_is_no_number_fails():
    with pytest.raises(OlraError, match="stage delay at .* is -1"):
        search.split_even(lambda x: -1.0, 100.0, "bad")


def test_l_x_and_l_slew_starts_against_hand_calculations():
    # L_x: r c L^2 / 2 = t_int + ln 2 R c L with R 5 kohm, r 0.9 ohm/um, c 0.08 fF/um, t_int
    # 40 ps: 3.6e-17 L^2 - 2.7726e-13 L - 4e-11 = 0, L = (2.7726e-13 + 2.8746e-13) / 7.2e-17
    assert search.l_x_start(40e-12, 5e3, 0.9, 0.08) == pytest.approx(7843.3, rel=1e-3)
    # L_slew: ln 4 (R c L + r c L^2 / 2) = 1.5 ns: 3.6e-17 L^2 + 4e-13 L - 1.0820e-9 = 0,
    # L = (-4e-13 + 5.6198e-13) / 7.2e-17
    assert search.l_slew_start(1.5e-9, 5e3, 0.9, 0.08) == pytest.approx(2249.7, rel=1e-3)


# ---------------------------------------------------------------- closed form


def test_l_rc_against_a_hand_calculation():
    # inv_1 (rc) on met2, from run CHAIN-3: t_int 37.74 ps, r 0.892856 ohm/um, c 0.0779701 fF/um.
    # r c = 0.892856 x 0.0779701e-15 = 6.96161e-17 s/um^2; t_int / (r c) = 542116 um^2;
    # its root is 736.29 um.
    assert search.l_rc(37.74e-12, 0.892856, 0.0779701) == pytest.approx(736.29, abs=0.01)


@pytest.mark.parametrize("args", [(0.0, 1.0, 1.0), (1e-11, -1.0, 1.0), (1e-11, 1.0, math.inf)])
def test_l_rc_of_no_positive_input_fails(args):
    with pytest.raises(OlraError, match="L_rc"):
        search.l_rc(*args)


# ---------------------------------------------------------------- side states


def made_up_char():
    """A cell whose pin A has two side states of negative sense (B low, B high) and pin B one."""
    states = [{"side": {"B": 0}, "sense": "negative_unate"},
              {"side": {"B": 1}, "sense": "negative_unate"}]
    arcs = [{"pin": "A", "output": "Y", "states": states},
            {"pin": "B", "output": "Y", "states": [{"side": {"A": 1}, "sense": "negative_unate"}]}]
    return {"cell": "sky130_fd_sc_hd__made_up", "inputs": ["A", "B"], "outputs": ["Y"],
            "arcs": arcs}


def test_every_side_state_of_every_pin_has_a_chain():
    found = deck.chains(made_up_char())
    assert [(c.tag, c.side, c.when) for c in found] == [
        ("a_0", {"B": 0}, "!B"), ("a_1", {"B": 1}, "B"), ("b", {"A": 1}, "A")]


def state(when, side, rise, fall):
    """A side state of a chain result with t_int (ps) by edge."""
    def edge(t):
        return {"t_int_s": t * 1e-12, "input_slew_s": 3e-11, "load_pf": 0.002,
                "t_ramp_s": t * 1e-12, "ramp_slew_s": 3e-11, "ramp_load_pf": 0.002}
    return {"when": when, "side": side, "sense": "negative_unate", "rise": edge(rise),
            "fall": edge(fall)}


def pin_a(a0, a1):
    return {"pin": "A", "states": [state("!B", {"B": 0}, *a0), state("B", {"B": 1}, *a1)]}


@pytest.mark.parametrize("a0, a1, rise, fall", [
    ((60, 30), (40, 50), 0, 1),
    ((40, 50), (60, 30), 1, 0),
    ((60, 50), (40, 30), 0, 0),
    ((40, 30), (60, 50), 1, 1),
    ((50, 50), (50, 50), 0, 0),
])
def test_each_edge_takes_its_slowest_side_state(a0, a1, rise, fall):
    pin = pin_a(a0, a1)
    assert results.chosen(pin) == {"rise": rise, "fall": fall}
    slow = {"rise": max(a0[0], a1[0]), "fall": max(a0[1], a1[1])}
    assert results.pin_t_int(pin) == pytest.approx(0.5 * (slow["rise"] + slow["fall"]) * 1e-12)


def nor2_1_pins(a, b):
    """nor2_1's two pins, each with one side state (the other input low), t_int (ps) by edge."""
    return [{"pin": "A", "states": [state("!B", {"B": 0}, *a)]},
            {"pin": "B", "states": [state("!A", {"A": 0}, *b)]}]


@pytest.mark.parametrize("a, b, slow, t_int", [
    ((97.1, 51.6), (81.7, 45.2), 0, 74.35),
    ((81.7, 45.2), (97.1, 51.6), 1, 74.35),
    ((60.0, 40.0), (40.0, 60.0), 0, 50.0),
])
def test_either_pin_of_nor2_1_is_picked_slowest_in_either_order(a, b, slow, t_int):
    # nor2_1 c in run TWO-1: A 97.1 and 51.6 ps, B 81.7 and 45.2 ps; a tie keeps the first
    pins = nor2_1_pins(a, b)
    assert results.slowest_pin(pins) == slow
    assert results.pin_t_int(pins[slow]) == pytest.approx(t_int * 1e-12)


# ---------------------------------------------------------------- measurement lines


def one_chain(sense):
    return deck.Chain("A", {}, sense, 0, 1)


T = ArcPoint(1e-10, 1e-9, 3e-9, 1e-12)


def test_inverter_chain_rise_is_timed_from_the_middle_inputs_fall():
    lines, names = deck.meas_lines(one_chain("negative_unate"), 1.8, TH, T)
    assert lines[0] == "meas tran dr_a TRIG v(a_1) VAL=0.9 FALL=1 TARG v(a_2) VAL=0.9 RISE=1"
    assert lines[6] == "meas tran df_a TRIG v(a_1) VAL=0.9 RISE=1 TARG v(a_2) VAL=0.9 FALL=1"
    assert lines[3] == "meas tran wr_a TRIG v(a_2) VAL=0.9 RISE=1 TARG v(a_w100) VAL=0.9 RISE=1"
    assert names[:6] == ["dr_a", "sr_a", "qr_a", "wr_a", "fr_a", "vr_a"]


def test_buffer_chain_rise_is_timed_from_the_middle_inputs_rise():
    lines, _ = deck.meas_lines(one_chain("positive_unate"), 1.8, TH, T)
    assert lines[0] == "meas tran dr_a TRIG v(a_1) VAL=0.9 RISE=1 TARG v(a_2) VAL=0.9 RISE=1"
    assert lines[1] == ("meas tran sr_a TRIG v(a_1) VAL=0.36 RISE=1 TARG v(a_1) VAL=1.44 RISE=1")


def test_ramp_point_windows_follow_each_edges_own_ramp():
    # the second window starts after the first edge's ramp and one window; the charge of each
    # edge is taken over its own window
    lines, _ = deck.meas_lines(one_chain("negative_unate"), 1.8, TH, T, (3e-10, 5e-11))
    from olra.core.measure import T_DELAY
    end1, end2 = T_DELAY + 3e-10 + 1e-9, T_DELAY + 3e-10 + 1e-9 + 5e-11 + 1e-9
    assert lines[2].endswith(f"FROM={spice_number(T_DELAY)} TO={spice_number(end1)}")
    assert lines[8].endswith(f"FROM={spice_number(end1)} TO={spice_number(end2)}")
    assert lines[11] == f"meas tran vf_a FIND v(a_w100) AT={spice_number(end2)}"


def values(v_rise=1.8, v_fall=0.0):
    out = {}
    for e, v in (("r", v_rise), ("f", v_fall)):
        out.update({f"d{e}_a": 3e-11, f"s{e}_a": 2e-11, f"q{e}_a": 4e-15, f"w{e}_a": 1e-13,
                    f"f{e}_a": 2e-11, f"v{e}_a": v})
    return out


def test_read_point_gives_load_from_the_charge():
    got = deck.read_point(one_chain("negative_unate"), values(), 1.8, TH, "x")
    assert got["rise"]["load_pf"] == pytest.approx(4e-15 / 1.8 * 1e12)


@pytest.mark.parametrize("rise, fall, fails", [
    (1.8 - 0.0035, 0.0, False), (1.8 - 0.0037, 0.0, True), (1.8, 0.0037, True)])
def test_next_input_off_its_rail_just_past_the_bound_fails(rise, fall, fails):
    # the bound is 0.2 % of 1.8 V, 3.6 mV
    if fails:
        with pytest.raises(OlraError, match="not within 0.2 %"):
            deck.read_point(one_chain("negative_unate"), values(rise, fall), 1.8, TH, "x")
    else:
        deck.read_point(one_chain("negative_unate"), values(rise, fall), 1.8, TH, "x")


def test_a_negative_delay_fails():
    bad = values() | {"dr_a": -1e-12}
    with pytest.raises(OlraError, match="pin A rise: delay"):
        deck.read_point(one_chain("negative_unate"), bad, 1.8, TH, "x")


# ---------------------------------------------------------------- window and drive


def arc_points(d1, d2):
    """Two side states on a 2 x 2 grid whose smallest-slew row rises from (d1, d2) at 10 fF to
    twice that at 20 fF; larger slews add 1 ns."""
    def state(k):
        rows = []
        for i in range(2):
            rows.append([{"d1": d1[k] * (1 + j) + i * 1e-9, "d2": d2[k] * (1 + j) + i * 1e-9}
                         for j in range(2)])
        return rows
    return {"cell": "x", "arcs": [{"index_2": [0.01, 0.02], "points": [state(0), state(1)]}]}


@pytest.mark.parametrize("d1, d2", [((1e-10, 3e-10), (2e-10, 1e-10)),
                                    ((3e-10, 1e-10), (1e-10, 2e-10))])
def test_drive_resistance_takes_the_steepest_state_and_edge_in_either_order(d1, d2):
    # 300 ps over 10 fF is 30 kohm of slope, over ln 2
    assert deck.drive_resistance(arc_points(d1, d2)) == pytest.approx(30e3 / math.log(2))


def test_drive_resistance_of_a_flat_or_garbled_table_fails():
    with pytest.raises(OlraError, match="no drive resistance"):
        deck.drive_resistance(arc_points((0.0, 0.0), (0.0, 0.0)))
    with pytest.raises(OlraError, match="no drive resistance"):
        deck.drive_resistance(arc_points((math.nan, 1e-10), (1e-10, 1e-10)))


@pytest.mark.parametrize("r_drive, floor", [(1e3, False), (60e3, True)])
def test_window_holds_settling_of_a_weak_drive(r_drive, floor):
    # inv_1 into 100 fF of wire of 1 kohm
    t = deck.timing("inv_1", "negative_unate", TH, 1e3, 100e-15, r_drive)
    elmore = r_drive * 105e-15 + 1e3 * 55e-15
    guess = (0.5 * TH.ramp(50e-12) + 3 * 0.6931 * 20e3 * 10e-15
             + 0.6931 * 20e3 * 100e-15 + 1e3 * 55e-15)
    assert t.win == pytest.approx(max(4 * guess, math.log(500) * elmore))
    assert (t.win > 4 * guess * 1.0001) == floor
    assert t.tmax == pytest.approx(guess / 100)


def test_no_wire_keeps_the_guess_window():
    t = deck.timing("inv_1", "negative_unate", TH, 0.1, 0.0, 1e6)
    guess = 0.5 * TH.ramp(50e-12) + 3 * 0.6931 * 20e3 * 10e-15 + 0.1 * 5e-15
    assert t.win == pytest.approx(4 * guess)


# ---------------------------------------------------------------- figures


def row(err_self, err_kit, status="yes", slowest="yes", gated="yes"):
    return {"self_error_pct": err_self, "kit_error_pct": err_kit, "delivered": status,
            "slowest_pin": slowest, "gated": gated}


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_largest_self_error_and_the_slowest_pins_median_kit_error(order):
    found = [row(4.9, -2.0), row(-5.1, 8.0, slowest="no"), row(1.0, 3.0), row(2.0, -4.0),
             row(50.0, 50.0, "no: left out"), row(-9.0, 40.0, gated="no")]
    got = intrinsic.figures(found[::order])
    assert got == {"intrinsic_self": 5.1, "intrinsic_kit": 3.0}


def test_error_parts_against_a_hand_calculation():
    # nand3_2 c C rise as design review E4 states it: Liberty 79.1, chain 88.4, ramp 77.5 ps;
    # (79.1 - 88.4) / 88.4 = -10.520 %, (79.1 - 77.5) / 88.4 = +1.810 %,
    # (77.5 - 88.4) / 88.4 = -12.330 %
    got = intrinsic.parts(79.1, 77.5, 88.4)
    assert got["self_error_pct"] == pytest.approx(-10.520, abs=5e-4)
    assert got["table_error_pct"] == pytest.approx(1.810, abs=5e-4)
    assert got["edge_share_pct"] == pytest.approx(-12.330, abs=5e-4)


def made_up_row(self_pct, table_pct, edge_pct):
    return {"cell": "nand3_2", "pin": "C", "edge": "rise", "when": "A&B",
            "self_error_pct": self_pct, "table_error_pct": table_pct, "edge_share_pct": edge_pct}


@pytest.mark.parametrize("self_pct, fails", [(-10.52, False), (-10.53, False), (-10.5301, True),
                                             (-10.5099, True)])
def test_parts_that_do_not_add_up_fail(self_pct, fails):
    # +1.81 - 12.33 = -10.52; the bound is 0.01 point
    got = intrinsic.parts_problem(made_up_row(self_pct, 1.81, -12.33))
    assert (got is not None) == fails
    if fails:
        assert "make -10.520 %, not the gated" in got


@pytest.mark.parametrize("args", [(79.1, 0.0, 88.4), (79.1, 77.5, -1.0), (math.nan, 77.5, 88.4)])
def test_parts_of_no_positive_delay_fail(args):
    with pytest.raises(OlraError, match="no error parts"):
        intrinsic.parts(*args)


def test_figures_of_nothing_delivered_fail():
    with pytest.raises(OlraError, match="no delivered intrinsic delay"):
        intrinsic.figures([row(1.0, 1.0, "no: left out"), row(1.0, 1.0, slowest="no")])


def test_kit_timing_takes_the_slower_of_two_groups_of_that_sense():
    def timing(sense, value):
        t = nldm.Table((0.01, 0.1), (0.001, 0.01), ((value, value + 1), (value + 2, value + 3)))
        return liberty_model.Timing("S", sense, t, t, t, t)
    for groups in ([timing("positive_unate", 1.0), timing("positive_unate", 2.0)],
                   [timing("positive_unate", 2.0), timing("positive_unate", 1.0)]):
        out = liberty_model.OutputPin("Y", "x", 0.1, tuple(groups + [timing("negative_unate", 9.0)]))
        cell = liberty_model.Cell("c", 1.0, (), (out,), (), 0.0)
        got = intrinsic.kit_timing(cell, "Y", "S", "positive_unate", "cell_rise")
        assert got.values == ((2.0, 3.0), (4.0, 5.0))
    with pytest.raises(OlraError, match="no non_unate timing group"):
        intrinsic.kit_timing(cell, "Y", "S", "non_unate", "cell_rise")


def test_thresholds_that_differ_from_the_chains_fail():
    measured = dict(TH.__dict__)
    with pytest.raises(OlraError, match="differ from the chain's"):
        intrinsic.check_thresholds(_header(0.5), measured | {"input_rise": 0.4}, "lib")
    assert intrinsic.check_thresholds(_header(0.5), measured, "lib").derate == 1.0


def _header(share):
    from dataclasses import replace
    from olra.core import kit
    h = liberty_header.read_kit_header(resolve("tt").kit_lib)
    return replace(h, input_threshold_pct_rise=share * 100)


# ---------------------------------------------------------------- the capacitance flag


@pytest.mark.parametrize("limit, past", [(0.0800, "yes"), (0.0801, "no")])
def test_net_c_just_past_max_capacitance_is_flagged(limit, past):
    # 0.078 fF/um x 1000 um = 78 fF of wire, and 2.05 fF of pin: 80.05 fF
    got = drive.capacitance(0.078, 1000.0, 0.00205, limit)
    assert got["c_wire_pf"] == pytest.approx(0.078) and got["c_net_pf"] == pytest.approx(0.08005)
    assert got["past_max_capacitance"] == past
    assert got["c_over_max_capacitance"] == pytest.approx(0.08005 / limit)


# ---------------------------------------------------------------- missing and garbled inputs


def test_chain_without_a_layer_fit_fails(tmp_path):
    with pytest.raises(OlraError, match="layers.csv.*olra layers"):
        session.run("inv_1", resolve("tt"), "rc", tmp_path, tmp_path / "run", ("met2",))


def test_chain_without_a_characterisation_fails(tmp_path):
    with pytest.raises(OlraError, match="no characterisation"):
        session.run("inv_1", resolve("tt"), "rc", tmp_path, tmp_path / "run")


def test_missing_chain_result_fails(tmp_path):
    with pytest.raises(OlraError, match="no chain result .*olra intrinsic"):
        results.load(tmp_path, "rc", "tt", "inv_1")


@pytest.mark.parametrize("text, words", [
    ("{", "garbled"),
    ("[]", "garbled: no cell"),
    ('{"cell": "x"}', "garbled: no variant"),
])
def test_garbled_chain_result_fails(tmp_path, text, words):
    path = results.result_path(tmp_path, "rc", "tt", "inv_1")
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(OlraError, match=words):
        results.load(tmp_path, "rc", "tt", "inv_1")


def built_chain(tmp_path, variant="rc", cell="inv_1"):
    source = results.result_path(BUILD, variant, "tt", cell)
    if not source.is_file():
        pytest.fail(f"missing {source}: run the flow first (make run)")
    target = results.result_path(tmp_path, variant, "tt", cell)
    target.parent.mkdir(parents=True)
    shutil.copy(source, target)
    return target


def test_a_chain_result_with_no_number_fails(tmp_path):
    path = built_chain(tmp_path)
    data = json.loads(path.read_text())
    data["pins"][0]["states"][0]["fall"]["t_int_s"] = -1.0
    path.write_text(json.dumps(data))
    with pytest.raises(OlraError, match="garbled .*pin A state 0 t_int_s fall is -1"):
        results.load(tmp_path, "rc", "tt", "inv_1")


def test_a_chain_result_without_t_ramp_fails(tmp_path):
    path = built_chain(tmp_path)
    data = json.loads(path.read_text())
    del data["pins"][0]["states"][0]["rise"]["t_ramp_s"]
    path.write_text(json.dumps(data))
    with pytest.raises(OlraError, match="garbled .*pin A state 0 rise: no t_ramp_s .*run olra "
                                        "intrinsic"):
        results.load(tmp_path, "rc", "tt", "inv_1")


@pytest.mark.parametrize("change, words", [
    (lambda st: st.pop("sense"), "no when, side and sense"),
    (lambda st: st.update(sense="non_unate"), "no when, side and sense"),
    (lambda st: st.update(side={"S": 2}), "no when, side and sense"),
    (lambda st: st.update(when="A0&A1"), "when 'A0&A1' is not its side"),
    (lambda st: st.pop("fall"), "state 0: no fall"),
    (lambda st: st["rise"].update(load_pf="x"), "could not convert"),
])
def test_a_chain_result_with_a_garbled_state_fails(tmp_path, change, words):
    path = built_chain(tmp_path, "c", "mux2i_1")
    data = json.loads(path.read_text())
    change(data["pins"][0]["states"][0])
    path.write_text(json.dumps(data))
    with pytest.raises(OlraError, match=f"garbled .*{words}"):
        results.load(tmp_path, "c", "tt", "mux2i_1")


def test_a_chain_result_whose_slowest_pin_is_not_its_states_fails(tmp_path):
    path = built_chain(tmp_path, "c", "mux2i_1")
    data = json.loads(path.read_text())
    data["t_int_s"] *= 1.01
    path.write_text(json.dumps(data))
    with pytest.raises(OlraError, match="garbled .*slowest pin"):
        results.load(tmp_path, "c", "tt", "mux2i_1")


def test_a_chain_result_of_another_cell_fails(tmp_path):
    path = built_chain(tmp_path)
    path.rename(path.with_name("sky130_fd_sc_hd__buf_8.json"))
    with pytest.raises(OlraError, match="holds sky130_fd_sc_hd__inv_1"):
        results.load(tmp_path, "rc", "tt", "buf_8")


def test_intrinsic_without_the_liberty_fails(tmp_path):
    built_chain(tmp_path)
    with pytest.raises(OlraError, match="no Liberty .*olra_tt.lib: run olra liberty"):
        intrinsic.rows(tmp_path, "rc", "tt", ["inv_1"])


def test_drive_row_of_a_layer_not_run_fails(tmp_path):
    path = built_chain(tmp_path, cell="clkbuf_4")
    with pytest.raises(OlraError, match="has no met2 .*olra drive --layer met2"):
        drive.rows(tmp_path, [("rc", "tt", "clkbuf_4")], ("met2",))
    assert path.is_file()


def test_bench_without_signoff_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(OlraError, match="SIGNOFF_CORNER is not set"):
        intrinsic.bench(BUILD, "rc", CI_CELLS)


@pytest.mark.parametrize("corner, variant, words", [
    ("ss", "rc", "rc/ss is not a delivered pair"),
    ("nokit", "rc", "unknown corner 'nokit'"),
])
def test_bench_of_a_pair_not_delivered_fails(monkeypatch, corner, variant, words):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(OlraError, match=words):
        intrinsic.bench(BUILD, variant, CI_CELLS)


@pytest.mark.parametrize("name, value", [("SIGNOFF_VDD", "1.6"), ("SIGNOFF_TEMP", "100"),
                                         ("SIGNOFF_VDD", "x")])
def test_bench_at_other_conditions_fails(monkeypatch, name, value):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv(name, value)
    with pytest.raises(OlraError, match=f"{name} is {value}"):
        intrinsic.bench(BUILD, "rc", CI_CELLS)


def test_a_cell_left_out_is_reported_and_not_judged():
    assert intrinsic.status("rc", "tt", "nand3_2", "A", "Y") == \
        "no: nand3_2 is left out of the rc tt Liberty (kit_median)"
    assert intrinsic.status("plain", "tt", "mux2i_1", "S", "Y") == \
        "no: mux2i_1 is left out of the plain tt Liberty (midpoint: S->Y)"
    assert intrinsic.status("rc", "ss", "inv_1", "A", "Y") == "no: rc/ss is not a delivered pair"
    assert intrinsic.status("rc", "tt", "inv_1", "A", "Y") == "yes"


@pytest.mark.parametrize("cells, kept, words", [
    (["inv_1", "nand3_2"], True, "holds .*; the pair delivers inv_1, nand3_2"),
    (["inv_1"], False, "holds .*; the pair delivers inv_1$"),
    (["nand3_2", "mux2i_1"], False, "c/tt delivers none of nand3_2, mux2i_1"),
])
def test_bench_cells_are_the_sets_delivered_cells_and_the_liberty_holds_exactly_those(
        monkeypatch, cells, kept, words):
    if kept:
        # as if the list delivered nand3_2, which the written Liberty does not hold
        monkeypatch.setattr(intrinsic.delivered, "left_out", lambda variant, corner: [])
    with pytest.raises(OlraError, match=words):
        intrinsic.bench_cells(BUILD, "c", "tt", cells)


def test_a_stale_chain_result_fails_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(results, "sha256", lambda path: "0" * 64)
    with pytest.raises(OlraError, match="chain result of inv_1 c tt is stale: its netlist changed"):
        intrinsic.bench_cells(BUILD, "c", "tt", CI_CELLS)


# ---------------------------------------------------------------- L_cap and L_slew flags


@pytest.mark.parametrize("length, l_cap, l_slew, flag", [
    (100.0, 100.0, 200.0, "no"), (100.001, 100.0, 200.0, "L_cap"),
    (200.001, 300.0, 200.0, "L_slew"), (150.0, 100.0, 120.0, "L_cap and L_slew"),
    (150.0, 120.0, 100.0, "L_cap and L_slew")])
def test_a_length_past_l_cap_or_l_slew_is_flagged(length, l_cap, l_slew, flag):
    assert drive.past(length, l_cap, l_slew) == flag


@pytest.mark.parametrize("l_x, below", [(899.0, "yes"), (900.0, "no"), (901.0, "no")])
def test_an_l_x_below_l_d_is_reported(l_x, below):
    # a wire's R can shield the driver from the next pin, so the gate's delay with a wire may
    # fall below t_int (buf_8 c li1 in run REL-8)
    d = {"c_ff_per_um": 0.08, "l_d_um": 900.0, "l_x_um": 899.0, "l_slew_um": 1500.0,
         "l_s_um": 2600.0, "l_s_edge": "rise", "l_s_by_edge_um": {"rise": 2600.0, "fall": 2900.0},
         "l_s_bracket_um": [2590.0, 2610.0],
         "l_s_input_slew_s": 5e-11, "stage_delay_at_l_s_s": 3e-10,
         "stage_delay_at_half_l_s_s": 1.5e-10, "at_l_x": {}}
    d["l_x_um"] = l_x
    d["at_l_x"] = {"wire_rise_s": 1e-10, "wire_fall_s": 1e-10, "delay_rise_s": 1e-10,
                   "delay_fall_s": 1e-10}
    assert drive.lengths(d, 0.18)["l_x_below_l_d"] == below


def test_headline_leaves_out_a_flagged_l_s_and_an_undelivered_row():
    base = {"variant": "rc", "corner": "tt", "cell": "inv_1", "l_d_um": 1.0, "l_s_um": 2.0,
            "l_s_edge": "rise", "l_s_input_slew_ps": 50.0, "l_cap_um": 3.0, "l_slew_um": 4.0}
    rows = [{**base, "layer": "li1", "l_s_past": "no", "delivered": "yes"},
            {**base, "layer": "met1", "l_s_past": "L_slew", "delivered": "yes"},
            {**base, "layer": "met2", "l_s_past": "no", "delivered": "no: left out"}]
    assert [r["layer"] for r in drive.headline(rows)] == ["li1"]


def test_lengths_of_a_result_from_before_l_x_fail():
    with pytest.raises(OlraError, match="no l_x_um .* run olra drive"):
        drive.lengths({"c_ff_per_um": 0.1, "l_d_um": 100.0}, 0.2)


def test_l_cap_is_max_capacitance_over_c():
    d = {"c_ff_per_um": 0.08, "l_d_um": 900.0, "l_x_um": 5000.0, "l_slew_um": 1500.0,
         "l_s_um": 2600.0, "l_s_edge": "rise", "l_s_by_edge_um": {"rise": 2600.0, "fall": 2900.0},
         "l_s_bracket_um": [2590.0, 2610.0],
         "l_s_input_slew_s": 5e-11, "stage_delay_at_l_s_s": 3e-10,
         "stage_delay_at_half_l_s_s": 1.5e-10,
         "at_l_x": {"wire_rise_s": 1e-10, "wire_fall_s": 1e-10, "delay_rise_s": 1e-10,
                    "delay_fall_s": 1e-10}}
    got = drive.lengths(d, 0.18)
    # 0.18 pF is 180 fF, over 0.08 fF/um: 2250 um
    assert got["l_cap_um"] == pytest.approx(2250.0)
    assert (got["l_d_past"], got["l_x_past"], got["l_s_past"]) == (
        "no", "L_cap and L_slew", "L_cap and L_slew")


def test_stage_ramps_put_each_target_slew_on_its_input_edge():
    """The Resizer's rise slew drives the input's rise: on inv_1 that is the second ramp edge,
    because the first gives the middle cell's output rise."""
    from olra.core.measure import Thresholds
    th = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
    inverting = deck.Chain("A", {}, "negative_unate", 0, 1)
    buffering = deck.Chain("B", {}, "positive_unate", 0, 1)
    got = deck.stage_ramps([inverting, buffering], th, 50e-12 / 0.6, (132.9e-12, 83.7e-12))
    assert got["a"] == pytest.approx((83.7e-12 / 0.6, 132.9e-12 / 0.6))
    assert got["b"] == pytest.approx((132.9e-12 / 0.6, 83.7e-12 / 0.6))
    # a slew of 0 runs as the least ramp; no slews, the table's ramp on both edges
    assert deck.stage_ramps([buffering], th, 1.0, (0.0, 0.0))["b"] == \
        pytest.approx((deck.LEAST_SLEW_S / 0.6,) * 2)
    assert deck.stage_ramps([buffering], th, 1.0, None)["b"] == (1.0, 1.0)
