"""The chain sessions the flow ran (build/chain/, build/report/drive.csv): t_w rises with L over
every bisection, the drive report holds CI's sample, the edges pair as the Liberty's do, and one
L_d point measured again by a deck of this test's own with 200 segments and half the step."""
import csv
import json
from pathlib import Path

import pytest

from olra import chain, drive, intrinsic, kit, liberty, sample, tables
from olra.measure import Thresholds

from kitcheck import ngspice_values

ROOT = Path(__file__).parent.parent
BUILD = ROOT / "build"


def results():
    found = sorted((BUILD / "chain").glob("*/*/*.json"))
    if not found:
        pytest.fail(f"no chain result under {BUILD / 'chain'}: run the flow first (make run)")
    return [json.loads(p.read_text()) for p in found]


def drive_rows():
    path = BUILD / "report" / "drive.csv"
    if not path.is_file():
        pytest.fail(f"missing {path}: run the flow first (make run)")
    lines = [ln for ln in path.read_text().splitlines() if ln and not ln.startswith("#")]
    return list(csv.DictReader(lines))


def test_t_w_rises_with_length_over_every_bisection():
    series = 0
    for data in results():
        for layer, d in data["layers"].items():
            points = [(e["length_um"], e["t_w_s"]) for e in d["evaluations"]]
            at = d["at_l_d"]
            points.append((d["l_d_um"], 0.5 * (at["wire_rise_s"] + at["wire_fall_s"])))
            chain.check_rising(points, f"{data['cell']} {data['variant']} {layer}")
            series += 1
    assert series >= 6


def test_drive_report_holds_the_ci_bisections():
    rows = drive_rows()
    wanted = {(p.variant, p.corner, p.cell, layer) for p in sample.chains("ci")
              for layer in p.layers}
    assert wanted and {(r["variant"], r["corner"], r["cell"], r["layer"]) for r in rows} == wanted
    for r in rows:
        assert int(r["iterations"]) <= chain.MAX_ITERATIONS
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
            assert lo < d["l_d_um"] < hi and hi - lo <= chain.REL_TOL * d["l_d_um"], layer


@pytest.mark.parametrize("variant", ["rc", "c", "plain"])
@pytest.mark.parametrize("cell", ["inv_1", "buf_8", "and2_2"])
def test_edges_pair_as_the_liberty_does(variant, cell):
    """An inverter's, a buffer's and and2_2's (positive unate through two stages, pin A) t_int
    rise lie within 5 % of their Liberty's cell_rise and their fall of cell_fall; rise against
    cell_fall (the edges swapped) lies further."""
    lib = liberty.read_library(intrinsic.lib_path(BUILD, variant, "tt"))
    ours = next(c for c in lib.cells if c.name == kit.full_name(cell))
    timing = liberty.output_pin(ours, ours.output_pins[0].name).timing[0]
    data = chain.load(BUILD, variant, "tt", cell)
    th = Thresholds.from_header(lib.header)
    pin = data["pins"][0]
    assert len(pin["states"]) == 1
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        got = pin["states"][0][edge]
        point = (th.table_slew(got["input_slew_s"]) * 1e9, got["load_pf"])
        t_int = got["t_int_s"] * 1e9
        same = liberty.interpolate(getattr(timing, f"cell_{edge}"), *point)
        swapped = liberty.interpolate(getattr(timing, f"cell_{other}"), *point)
        assert abs(same / t_int - 1) < 0.05, (edge, same, t_int)
        assert abs(swapped / t_int - 1) > 0.05, (edge, swapped, t_int)


def test_l_d_point_again_with_200_segments_and_half_the_step(tmp_path):
    """Second simulation of one L_d point: inv_1 (rc) at its met2 L_d, in a deck written here,
    the wire as 200 pi sections and the step half the chain's; t_w and the stage delay within
    1 %."""
    data = chain.load(BUILD, "rc", "tt", "inv_1")
    d = data["layers"]["met2"]
    length = d["l_d_um"]
    r_total = d["r_ohm_per_um"] * length
    c_total = d["c_ff_per_um"] * length * 1e-15
    th = Thresholds(**data["thresholds"])
    r_drive = chain.drive_resistance(tables.load_char("rc", "tt", "inv_1", BUILD))
    t = chain.timing("inv_1", "negative_unate", th, r_total, c_total, r_drive)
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
    data = chain.load(BUILD, variant, "tt", cell)
    p = next(p for p in data["pins"] if p["pin"] == pin)
    k = chain.chosen(p)[edge]
    st = p["states"][k]
    char = tables.load_char(variant, "tt", cell, BUILD)
    output = char["outputs"][0]
    th = Thresholds(**data["thresholds"])
    assert (th.input_rise, th.slew_lower_rise, th.slew_upper_rise) == (0.5, 0.2, 0.8)
    t = chain.timing(cell, st["sense"], th, 0.0, 0.0, chain.drive_resistance(char))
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
    source = chain.result_path(BUILD, variant, "tt", cell)
    target = chain.result_path(tmp_path, variant, "tt", cell)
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
    data = chain.load(BUILD, "c", "tt", "mux2i_1")
    pin = next(p for p in data["pins"] if len(p["states"]) == 2
               and p["states"][0]["rise"]["t_int_s"] != p["states"][1]["rise"]["t_int_s"])

    def swap(data):
        p = next(q for q in data["pins"] if q["pin"] == pin["pin"])
        a, b = p["states"]
        for e in chain.EDGES:
            a[e], b[e] = b[e], a[e]
    build = _tmp_build(tmp_path, "c", "mux2i_1", swap)

    def gated(found):
        return {r["edge"]: r["when"] for r in found if r["pin"] == pin["pin"]
                and r["gated"] == "yes"}
    before = gated(intrinsic.rows(BUILD, "c", "tt", ["mux2i_1"]))
    after = gated(intrinsic.rows(build, "c", "tt", ["mux2i_1"]))
    whens = {st["when"] for st in pin["states"]}
    assert before["rise"] != after["rise"] and {before["rise"], after["rise"]} == whens
