"""The chain sessions the flow ran (build/chain/, build/report/drive.csv): t_w rises with L over
every bisection, the drive report holds CI's sample, the edges pair as the Liberty's do, and one
L_d point measured again by a deck of this test's own with 200 segments and half the step."""
import csv
import json
import re
from pathlib import Path

import pytest
from kitcheck import built_rows, ngspice_values

from olra import sample
from olra.cells import liberty_model, nldm, tables
from olra.chain import drive, intrinsic, session
from olra.chain.deck import EDGES, INPUT_SLEW_NS, SEGMENTS, drive_resistance, timing
from olra.chain.results import chosen, load, result_path
from olra.chain.search import MAX_ITERATIONS, REL_TOL, check_rising
from olra.core import kit
from olra.core.corner import resolve
from olra.core.measure import ArcPoint, Thresholds

ROOT = Path(__file__).parent.parent
BUILD = ROOT / "build"


def results():
    found = sorted((BUILD / "chain").glob("*/*/*.json"))
    if not found:
        pytest.fail(f"no chain result under {BUILD / 'chain'}: run the flow first (make run)")
    return [json.loads(p.read_text()) for p in found]


def drive_rows():
    return built_rows("drive.csv")


def test_t_w_rises_with_length_over_every_bisection():
    series = 0
    for data in results():
        for layer, d in data["layers"].items():
            points = [(e["length_um"], e["t_w_s"]) for e in d["evaluations"]]
            at = d["at_l_d"]
            points.append((d["l_d_um"], 0.5 * (at["wire_rise_s"] + at["wire_fall_s"])))
            check_rising(points, f"{data['cell']} {data['variant']} {layer}")
            series += 1
    assert series >= 6


def test_drive_report_holds_the_ci_bisections():
    rows = drive_rows()
    wanted = {(p.variant, p.corner, p.cell, layer) for p in sample.chains("ci")
              for layer in p.layers}
    assert wanted and {(r["variant"], r["corner"], r["cell"], r["layer"]) for r in rows} == wanted
    for r in rows:
        assert int(r["iterations"]) <= MAX_ITERATIONS
        assert float(r["l_d_over_l_rc"]) == pytest.approx(float(r["l_d_um"]) / float(r["l_rc_um"]),
                                                          rel=1e-5)


def test_drive_report_is_that_of_the_results_on_disk():
    rows = drive_rows()
    fresh = drive.rows(BUILD, drive.with_layers(BUILD))
    assert len(rows) == len(fresh)
    for written, now in zip(rows, fresh):
        assert {k: written[k] for k in ("variant", "cell", "layer", "pin")} == \
            {k: now[k] for k in ("variant", "cell", "layer", "pin")}
        assert float(written["l_d_um"]) == pytest.approx(now["l_d_um"], rel=1e-5)


def test_final_brackets_hold_l_d_within_half_a_percent():
    for data in results():
        for layer, d in data["layers"].items():
            lo, hi = d["final_bracket_um"]
            assert lo < d["l_d_um"] < hi and hi - lo <= REL_TOL * d["l_d_um"], layer


@pytest.mark.parametrize("variant", ["rc", "c", "plain"])
@pytest.mark.parametrize("cell", ["inv_1", "buf_8", "and2_2"])
def test_edges_pair_as_the_liberty_does(variant, cell):
    """An inverter's, a buffer's and and2_2's (positive unate through two stages, pin A) t_int
    rise lie within 5 % of their Liberty's cell_rise and their fall of cell_fall; rise against
    cell_fall (the edges swapped) lies further."""
    lib = liberty_model.read_library(intrinsic.lib_path(BUILD, variant, "tt"))
    ours = next(c for c in lib.cells if c.name == kit.full_name(cell))
    timing = liberty_model.output_pin(ours, ours.output_pins[0].name).timing[0]
    data = load(BUILD, variant, "tt", cell)
    th = Thresholds.from_header(lib.header)
    pin = data["pins"][0]
    assert len(pin["states"]) == 1
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        got = pin["states"][0][edge]
        point = (th.table_slew(got["input_slew_s"]) * 1e9, got["load_pf"])
        t_int = got["t_int_s"] * 1e9
        same = nldm.interpolate(getattr(timing, f"cell_{edge}"), *point)
        swapped = nldm.interpolate(getattr(timing, f"cell_{other}"), *point)
        assert abs(same / t_int - 1) < 0.05, (edge, same, t_int)
        assert abs(swapped / t_int - 1) > 0.05, (edge, swapped, t_int)


def test_l_d_point_again_with_200_segments_and_half_the_step(tmp_path):
    """Second simulation of one L_d point: inv_1 (rc) at its met2 L_d, in a deck written here,
    the wire as 200 pi sections and the step half the chain's; t_w and the stage delay within
    1 %."""
    data = load(BUILD, "rc", "tt", "inv_1")
    d = data["layers"]["met2"]
    length = d["l_d_um"]
    r_total = d["r_ohm_per_um"] * length
    c_total = d["c_ff_per_um"] * length * 1e-15
    th = Thresholds(**data["thresholds"])
    r_drive = drive_resistance(tables.load_char("rc", "tt", "inv_1", BUILD))
    t = timing("inv_1", "negative_unate", th, r_total, c_total, r_drive)
    netlist = (BUILD / "extract" / "rc" / "sky130_fd_sc_hd__inv_1.spice").resolve()
    ports = kit.port_order("inv_1")

    def inv(name, a, y):
        nets = {"A": a, "Y": y, "VGND": "0", "VNB": "0", "VPB": "vp", "VPWR": "vp"}
        return f"{name} {' '.join(nets[p] for p in ports)} sky130_fd_sc_hd__inv_1"

    n = 200
    wire = [f"R{k} w{k - 1} w{k} {r_total / n:.9g}" for k in range(1, n + 1)]
    wire += [f"C{k} w{k} 0 {c_total / n / (2 if k in (0, n) else 1):.9g}" for k in range(n + 1)]
    win = t.win
    edge2 = 20e-12 + t.ramp + win
    deck = "\n".join([
        "* second simulation: inv_1 (rc) chain, met2 at L_d, 200 pi sections, half the step",
        f'.lib "{kit.models_lib()}" tt', f'.include "{netlist}"', ".temp 25",
        "Vp vp 0 1.8",
        f"Vin in 0 PWL(0 0 20p 0 {20e-12 + t.ramp:.9g} 1.8 {edge2:.9g} 1.8 "
        f"{edge2 + t.ramp:.9g} 0)",
        inv("X1", "in", "m1"), inv("X2", "m1", "w0"), *wire, inv("X3", f"w{n}", "m4"),
        inv("X4", "m4", "m5"),
        ".control", f"tran {t.tmax / 2:.9g} {t.tstop:.9g} 0 {t.tmax / 2:.9g}",
        f"meas tran wr TRIG v(w0) VAL=0.9 RISE=1 TARG v(w{n}) VAL=0.9 RISE=1",
        f"meas tran wf TRIG v(w0) VAL=0.9 FALL=1 TARG v(w{n}) VAL=0.9 FALL=1",
        "meas tran gr TRIG v(m1) VAL=0.9 FALL=1 TARG v(w0) VAL=0.9 RISE=1",
        "meas tran gf TRIG v(m1) VAL=0.9 RISE=1 TARG v(w0) VAL=0.9 FALL=1",
        "print wr", "print wf", "print gr", "print gf", "quit", ".endc", ".end", ""])
    got = ngspice_values(deck, ["wr", "wf", "gr", "gf"], tmp_path)
    at = d["at_l_d"]
    wire = 0.5 * (at["wire_rise_s"] + at["wire_fall_s"])
    gate = 0.5 * (at["delay_rise_s"] + at["delay_fall_s"])
    assert 0.5 * (got["wr"] + got["wf"]) == pytest.approx(wire, rel=0.01)
    # the stage delay at L_d, the middle cell's input to the next cell's input
    assert 0.5 * (got["gr"] + got["gf"] + got["wr"] + got["wf"]) == pytest.approx(gate + wire,
                                                                                 rel=0.01)


# ---------------------------------------------------------------- the chain's own figures again


def _instance(cell, name, nets):
    """An instance line in the kit's port order; power on vp and 0."""
    rails = {"VGND": "0", "VNB": "0", "VPB": "vp", "VPWR": "vp"}
    ports = kit.port_order(cell)
    return f"{name} {' '.join({**rails, **nets}[p] for p in ports)} {kit.full_name(cell)}"


def _own_chain(tmp_path, cell, variant, pin, edge):
    """A deck written here: the chain of four cells of one side state of `pin` driven by the
    library ramp of 50 ps, and beside it a copy of cells 2 to 4 whose middle cell an ideal
    PWL ramp of the slew the chain's middle cell saw drives; half the chain's step. The middle
    cell's delay, input slew and load (charge through a 0 V source over vdd) for the output
    edge asked for, and the ramp copy's delay."""
    data = load(BUILD, variant, "tt", cell)
    p = next(p for p in data["pins"] if p["pin"] == pin)
    k = chosen(p)[edge]
    st = p["states"][k]
    char = tables.load_char(variant, "tt", cell, BUILD)
    output = char["outputs"][0]
    th = Thresholds(**data["thresholds"])
    assert (th.input_rise, th.slew_lower_rise, th.slew_upper_rise) == (0.5, 0.2, 0.8)
    t = timing(cell, st["sense"], th, 0.0, 0.0, drive_resistance(char))
    side = {q: ("vp" if v else "0") for q, v in st["side"].items()}
    # the middle cell's input edge for this output edge, and whether the chain's ramp rise
    # gives it first
    rising_in = (edge == "rise") == (st["sense"] == "positive_unate")
    first = edge == "rise"
    ramp_in = st[edge]["input_slew_s"] / 0.6
    level = {True: ("0", "1.8"), False: ("1.8", "0")}[rising_in]
    e2 = 20e-12 + t.ramp + t.win
    netlist = (BUILD / "extract" / variant / f"{kit.full_name(cell)}.spice").resolve()
    IN, OUT = ("RISE" if rising_in else "FALL"), edge.upper()
    lo, hi = (0.36, 1.44) if rising_in else (1.44, 0.36)
    window = (f"FROM=20p TO={e2:.9g}" if first else f"FROM={e2:.9g} TO={e2 + t.ramp + t.win:.9g}")
    deck = "\n".join([
        f"* second simulation: {cell} ({variant}) chain, pin {pin}, side {st['when'] or 'none'}",
        f'.lib "{kit.models_lib()}" tt', f'.include "{netlist}"', ".temp 25", "Vp vp 0 1.8",
        f"Vin in 0 PWL(0 0 20p 0 {20e-12 + t.ramp:.9g} 1.8 {e2:.9g} 1.8 {e2 + t.ramp:.9g} 0)",
        _instance(cell, "X1", {**side, pin: "in", output: "m1"}),
        _instance(cell, "X2", {**side, pin: "m1", output: "m2"}),
        "Vs m2 m3 0",
        _instance(cell, "X3", {**side, pin: "m3", output: "m4"}),
        _instance(cell, "X4", {**side, pin: "m4", output: "m5"}),
        f"Vr r 0 PWL(0 {level[0]} 20p {level[0]} {20e-12 + ramp_in:.9g} {level[1]})",
        _instance(cell, "XR2", {**side, pin: "r", output: "n2"}),
        _instance(cell, "XR3", {**side, pin: "n2", output: "n4"}),
        _instance(cell, "XR4", {**side, pin: "n4", output: "n5"}),
        ".control", f"tran {t.tmax / 2:.9g} {t.tstop:.9g} 0 {t.tmax / 2:.9g}",
        f"meas tran d TRIG v(m1) VAL=0.9 {IN}=1 TARG v(m2) VAL=0.9 {OUT}=1",
        f"meas tran s TRIG v(m1) VAL={lo} {IN}=1 TARG v(m1) VAL={hi} {IN}=1",
        f"meas tran q INTEG i(vs) {window}",
        f"meas tran r TRIG v(r) VAL=0.9 {IN}=1 TARG v(n2) VAL=0.9 {OUT}=1",
        "print d", "print s", "print q", "print r", "quit", ".endc", ".end", ""])
    got = ngspice_values(deck, ["d", "s", "q", "r"], tmp_path)
    return st[edge], got


@pytest.mark.parametrize("cell, variant, pin, edge", [
    ("buf_8", "rc", "A", "rise"), ("buf_8", "rc", "A", "fall"), ("nand3_2", "c", "C", "rise")])
def test_t_int_slew_load_and_t_ramp_again_in_a_deck_of_this_tests_own(tmp_path, cell, variant,
                                                                      pin, edge):
    """Second simulation of the chain's own figures (design review D4): t_int, the input slew the
    middle cell saw, its load and t_ramp within 1 %, for buf_8 rc A and one edge of nand3_2 c C,
    a cell left out of the c Liberty that is still measured."""
    want, got = _own_chain(tmp_path, cell, variant, pin, edge)
    assert got["d"] == pytest.approx(want["t_int_s"], rel=0.01)
    assert got["s"] == pytest.approx(want["input_slew_s"], rel=0.01)
    assert abs(got["q"]) / 1.8 * 1e12 == pytest.approx(want["load_pf"], rel=0.01)
    assert got["r"] == pytest.approx(want["t_ramp_s"], rel=0.01)


# ---------------------------------------------------------------- swapped figures are caught


def _tmp_build(tmp_path, variant, cell, change):
    """A build folder whose Liberty and characterisation are this build's, with one chain result
    changed by `change`."""
    for part in ("lib", "char", "extract"):
        (tmp_path / part).symlink_to(BUILD / part)
    source = result_path(BUILD, variant, "tt", cell)
    target = result_path(tmp_path, variant, "tt", cell)
    target.parent.mkdir(parents=True)
    data = json.loads(source.read_text())
    change(data)
    target.write_text(json.dumps(data))
    return tmp_path


def test_rise_and_fall_swapped_fail_intrinsic_self_of_inv_1(tmp_path):
    def swap(data):
        for p in data["pins"]:
            for st in p["states"]:
                st["rise"], st["fall"] = st["fall"], st["rise"]
    build = _tmp_build(tmp_path, "rc", "inv_1", swap)
    assert intrinsic.figures(intrinsic.rows(BUILD, "rc", "tt", ["inv_1"]))["intrinsic_self"] < 5
    assert intrinsic.figures(intrinsic.rows(build, "rc", "tt", ["inv_1"]))["intrinsic_self"] > 5


def test_two_side_states_swapped_change_the_reported_state(tmp_path):
    data = load(BUILD, "c", "tt", "mux2i_1")
    pin = next(p for p in data["pins"] if len(p["states"]) == 2
               and p["states"][0]["rise"]["t_int_s"] != p["states"][1]["rise"]["t_int_s"])

    def swap(data):
        p = next(q for q in data["pins"] if q["pin"] == pin["pin"])
        a, b = p["states"]
        for e in EDGES:
            a[e], b[e] = b[e], a[e]
    build = _tmp_build(tmp_path, "c", "mux2i_1", swap)

    def gated(found):
        return {r["edge"]: r["when"] for r in found if r["pin"] == pin["pin"]
                and r["gated"] == "yes"}
    before = gated(intrinsic.rows(BUILD, "c", "tt", ["mux2i_1"]))
    after = gated(intrinsic.rows(build, "c", "tt", ["mux2i_1"]))
    whens = {st["when"] for st in pin["states"]}
    assert before["rise"] != after["rise"] and {before["rise"], after["rise"]} == whens


# ---------------------------------------------------------------- L_x and L_s again


def _inv_1_stage(tmp_path, layer, lengths, driven_by_ramp, ramp_s, t):
    """inv_1 (rc) stages written here, one a length, each wire as 200 pi sections into cells 3
    and 4: fed by cell 1 (the chain) or by an ideal ramp. Per length, by the middle cell's output
    edge, its delay from its input and the wire's delay, and the input to far-end delay."""
    data = load(BUILD, "rc", "tt", "inv_1")
    d = data["layers"][layer]
    netlist = (BUILD / "extract" / "rc" / "sky130_fd_sc_hd__inv_1.spice").resolve()
    e2 = 20e-12 + ramp_s + t.win
    lines = [f"* second simulation: inv_1 (rc) stages on {layer}",
             f'.lib "{kit.models_lib()}" tt', f'.include "{netlist}"', ".temp 25", "Vp vp 0 1.8",
             f"Vin in 0 PWL(0 0 20p 0 {20e-12 + ramp_s:.9g} 1.8 {e2:.9g} 1.8 "
             f"{e2 + ramp_s:.9g} 0)"]
    n = 200
    names = []
    meas = []
    for j, length in enumerate(lengths):
        r_total = d["r_ohm_per_um"] * length
        c_total = d["c_ff_per_um"] * length * 1e-15
        source = "in" if driven_by_ramp else f"m1_{j}"
        if not driven_by_ramp:
            lines.append(_instance("inv_1", f"X1_{j}", {"A": "in", "Y": source}))
        lines.append(_instance("inv_1", f"X2_{j}", {"A": source, "Y": f"w{j}_0"}))
        lines += [f"R{j}_{k} w{j}_{k - 1} w{j}_{k} {r_total / n:.9g}" for k in range(1, n + 1)]
        lines += [f"C{j}_{k} w{j}_{k} 0 {c_total / n / (2 if k in (0, n) else 1):.9g}"
                  for k in range(n + 1)]
        lines.append(_instance("inv_1", f"X3_{j}", {"A": f"w{j}_{n}", "Y": f"m4_{j}"}))
        lines.append(_instance("inv_1", f"X4_{j}", {"A": f"m4_{j}", "Y": f"m5_{j}"}))
        # the middle output rises on the input's fall when ramp-driven, on its rise via cell 1
        for out, into in (("RISE", "FALL" if driven_by_ramp else "RISE"),
                          ("FALL", "RISE" if driven_by_ramp else "FALL")):
            e = out[0].lower()
            meas += [f"meas tran g{e}{j} TRIG v({source}) VAL=0.9 {'FALL' if out == 'RISE' else 'RISE'}=1 "
                     f"TARG v(w{j}_0) VAL=0.9 {out}=1",
                     f"meas tran w{e}{j} TRIG v(w{j}_0) VAL=0.9 {out}=1 "
                     f"TARG v(w{j}_{n}) VAL=0.9 {out}=1",
                     f"meas tran s{e}{j} TRIG v(in) VAL=0.9 {into}=1 "
                     f"TARG v(w{j}_{n}) VAL=0.9 {out}=1",
                     f"meas tran f{e}{j} TRIG v(w{j}_{n}) VAL={0.36 if out == 'RISE' else 1.44} "
                     f"{out}=1 TARG v(w{j}_{n}) VAL={1.44 if out == 'RISE' else 0.36} {out}=1"]
            names += [f"g{e}{j}", f"w{e}{j}", f"s{e}{j}", f"f{e}{j}"]
    deck = "\n".join(lines + [".control", f"tran {t.tmax / 2:.9g} {t.tstop:.9g} 0 "
                              f"{t.tmax / 2:.9g}", *meas, *[f"print {m}" for m in names],
                              "quit", ".endc", ".end", ""])
    return ngspice_values(deck, names, tmp_path)


def _stage_timing(layer, length, ramp_s):
    data = load(BUILD, "rc", "tt", "inv_1")
    d = data["layers"][layer]
    th = Thresholds(**data["thresholds"])
    r_drive = drive_resistance(tables.load_char("rc", "tt", "inv_1", BUILD))
    t = timing("inv_1", "negative_unate", th, d["r_ohm_per_um"] * length,
                     d["c_ff_per_um"] * length * 1e-15, r_drive)
    return d, th, ArcPoint(ramp_s, t.win, 20e-12 + 2 * (ramp_s + t.win) + 2 * t.tmax,
                                 t.tmax)


@pytest.mark.parametrize("layer", ["met1", "met5"])
def test_l_x_point_again_in_a_deck_of_this_tests_own(tmp_path, layer):
    """inv_1 (rc) at its L_x on met1 and on met5 (the longest point of any search, some 365 mm),
    200 pi sections and half the step: the wire's delay and the gate's own delay with that wire
    each within 1 % of the chain's, and equal within 1 %."""
    data = load(BUILD, "rc", "tt", "inv_1")
    th = Thresholds(**data["thresholds"])
    ramp = th.ramp(INPUT_SLEW_NS * 1e-9)
    d, _, t = _stage_timing(layer, data["layers"][layer]["l_x_um"], ramp)
    got = _inv_1_stage(tmp_path, layer, [d["l_x_um"]], False, ramp, t)
    wire = 0.5 * (got["wr0"] + got["wf0"])
    gate = 0.5 * (got["gr0"] + got["gf0"])
    at = d["at_l_x"]
    assert wire == pytest.approx(0.5 * (at["wire_rise_s"] + at["wire_fall_s"]), rel=0.01)
    assert gate == pytest.approx(0.5 * (at["delay_rise_s"] + at["delay_fall_s"]), rel=0.01)
    assert wire / gate == pytest.approx(1.0, rel=0.01)


def test_l_s_point_again_in_a_deck_of_this_tests_own(tmp_path):
    """inv_1 (rc) at its met1 L_s, fed by the table's 50 ps ramp, one stage of L_s beside one of
    L_s / 2: the stage delay of L_s's edge within 1 % of the chain's at both lengths, and
    delay(L_s) within 1 % of twice delay(L_s / 2)."""
    data = load(BUILD, "rc", "tt", "inv_1")
    d = data["layers"]["met1"]
    th = Thresholds(**data["thresholds"])
    ramp = th.ramp(d["l_s_input_slew_s"])
    _, _, t = _stage_timing("met1", d["l_s_um"], ramp)
    got = _inv_1_stage(tmp_path, "met1", [d["l_s_um"], d["l_s_um"] / 2], True, ramp, t)
    e = d["l_s_edge"][0]
    whole, half = got[f"s{e}0"], got[f"s{e}1"]
    assert whole == pytest.approx(d["stage_delay_at_l_s_s"], rel=0.01)
    assert half == pytest.approx(d["stage_delay_at_half_l_s_s"], rel=0.01)
    assert whole / (2 * half) == pytest.approx(1.0, rel=0.01)


def test_l_slew_point_again_in_a_deck_of_this_tests_own(tmp_path):
    """inv_1 (rc) at its met2 L_slew, 200 pi sections and half the step: the far end's 20 to
    80 % transition of the worse edge within 1 % of default_max_transition."""
    data = load(BUILD, "rc", "tt", "inv_1")
    th = Thresholds(**data["thresholds"])
    ramp = th.ramp(INPUT_SLEW_NS * 1e-9)
    d, _, t = _stage_timing("met2", data["layers"]["met2"]["l_slew_um"], ramp)
    got = _inv_1_stage(tmp_path, "met2", [d["l_slew_um"]], False, ramp, t)
    assert d["slew_limit_s"] == pytest.approx(1.5e-9)
    assert max(got["fr0"], got["ff0"]) == pytest.approx(d["slew_limit_s"], rel=0.01)


def test_l_cap_of_each_row_is_the_liberty_limit_over_c():
    """L_cap against the written Liberty read here: inv_1's max_capacitance over each layer's c."""
    text = (BUILD / "lib" / "rc" / "olra_tt.lib").read_text()
    block = text[text.index('cell ("sky130_fd_sc_hd__inv_1")'):]
    limit_pf = float(re.search(r"max_capacitance : ([0-9.eE+-]+);", block).group(1))
    rows = [r for r in drive_rows() if r["cell"] == "inv_1" and r["variant"] == "rc"]
    assert len(rows) == 6
    for row in rows:
        assert float(row["l_cap_um"]) == pytest.approx(limit_pf * 1e3 / float(row["c_ff_per_um"]),
                                                       rel=1e-5)


def test_reach_of_the_build_against_a_hand_calculation():
    """build/report/reach.csv at its defaults: inv_1 rc met2 crosses floor(25 x 0.5) = 12 drive
    distances, and its region holds L_d^2 x 1e6 / area x 0.5 gates, nand2_1's area read here
    from the kit's tt Liberty."""
    kit_text = resolve("tt").kit_lib.read_text()
    cell = kit_text[kit_text.index('cell ("sky130_fd_sc_hd__nand2_1")'):]
    area = float(re.search(r"area : ([0-9.]+);", cell).group(1))
    path = BUILD / "report" / "reach.csv"
    lines = [ln for ln in path.read_text().splitlines() if ln and not ln.startswith("#")]
    rows = {(r["variant"], r["cell"], r["layer"]): r for r in csv.DictReader(lines)}
    row = rows[("rc", "inv_1", "met2")]
    l_d_mm = float(row["l_d_um"]) / 1000
    assert int(row["hops"]) == 12
    assert float(row["reach_mm"]) == pytest.approx(12 * l_d_mm, rel=1e-5)
    assert float(row["gates_reached"]) == pytest.approx(l_d_mm ** 2 * 1e6 / area * 0.5,
                                                        rel=1e-5)
    assert set(rows) == {(r["variant"], r["cell"], r["layer"]) for r in drive_rows()
                         if r["delivered"] == "yes"}


# ---------------------------------------------------------------- the lengths' own deck


class ToySession:
    """Stands in for ngspice: each chain's figures from an RC toy whose slowest pin is B. The
    middle cell's delay is its own plus ln 2 x 5 kohm x the wire's C, the wire's delay half its
    R C, the far end's transition ln 4 times the two. A parameter its deck lacks, or a point
    after close, fails as ngspice would."""
    events: list = []

    def __init__(self, deck, run_dir, label, seconds_to_load):
        self.deck, self.label, self.closed, self.points = deck, label, False, 0
        ToySession.events.append(("open", label, deck, self))

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def close(self, failed=False):
        if not self.closed:
            ToySession.events.append(("close", self.label, None, self))
        self.closed = True

    def point(self, alters, analysis, lines, names, seconds):
        assert not self.closed, f"{self.label}: a point after close"
        params = self.deck.split(".param", 2)[2]
        for name in alters:
            if name not in ("ramp", "win"):
                assert f" {name}=" in f" {params}", f"{self.label}: no parameter {name}"
        self.points += 1
        values = {}
        for name in names:
            m, e, tag = name[0], name[1], name[3:]
            r_total = alters[f"rseg_{tag}"] * SEGMENTS
            c_total = alters[f"cseg_{tag}"] * SEGMENTS
            own = {"a": 41e-12, "b": 63e-12}[tag[0]]
            gate = own + 0.6931 * 5e3 * c_total
            wire = 0.5 * r_total * c_total
            values[name] = {"d": gate, "s": 30e-12, "q": (2e-15 + c_total) * 1.8,
                            "w": wire, "f": 1.3863 * (5e3 * c_total + wire) + 20e-12,
                            "v": 1.8 if e == "r" else 0.0}[m]
        return values


def test_lengths_run_on_a_deck_of_the_slowest_pins_chains_alone(tmp_path, monkeypatch):
    """nor2_1 (two pins, a chain each): the session that found t_int closes, and the lengths
    run in a second session whose deck holds pin B's chain only."""
    for part in ("char", "extract", "report"):
        (tmp_path / part).symlink_to(BUILD / part)
    ToySession.events = []
    monkeypatch.setattr(session, "Session", ToySession)
    path = session.run("nor2_1", resolve("tt"), "rc", tmp_path, tmp_path / "run", ("met2",))
    kinds = [(k, label.endswith("lengths")) for k, label, _, _ in ToySession.events]
    assert kinds == [("open", False), ("close", False), ("open", True), ("close", True)]
    first, second = ToySession.events[0][3], ToySession.events[2][3]
    assert "Vin_b " in second.deck and "Vin_a " not in second.deck
    assert "Vin_a " in first.deck
    data = json.loads(path.read_text())
    # t_int and t_ramp in the first deck; a no-wire point and every length in the second
    assert first.points == 2 and second.points == data["cost"]["transients"] - 2
    assert data["slowest_pin"] == "B" and data["layers"]["met2"]["l_d_um"] > 0
    assert data["lengths_deck_gap"] == 0.0
