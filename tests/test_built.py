"""Checks on what the flow built under build/ (make test runs the flow before pytest): reduced
models on every route tree, the written SPEF against its model, the step-delay and rising-delay
invariants as reported, the stage delay against OLRA's own Liberty (second simulation), the
written tables on their committed grids, the midpoint sample, and one of its midpoints measured
again by a deck of its own. A missing build output fails."""
import csv
import json
import re
from pathlib import Path

import pytest
from kitcheck import built_rows, ngspice_values, ramp_delay, reader_refuses

from olra.cells import grids, liberty_model, nldm, refine
from olra.cells.extract import netlist_path
from olra.core import kit
from olra.core.corner import resolve
from olra.wires import check, rctree, reduce, routes, scope, spef, stage, step
from olra.wires.route_extract import read_route

ROOT = Path(__file__).parent.parent
BUILD = ROOT / "build"
CASES = ROOT / routes.CASES


def route_trees():
    out = []
    for route in routes.read_table(CASES):
        data = read_route(BUILD, route)
        tree = rctree.uniform(data["r_ohm"], data["c_ff"] * 1e-15, name=route.name)
        out.append((route, tree))
    return out


@pytest.mark.parametrize("model", reduce.MODELS)
def test_every_route_tree_keeps_its_figures(model):
    for route, tree in route_trees():
        load = rctree.chain_load(tree)
        got = reduce.kept(tree, load, reduce.reduce(tree, load, model))
        assert max(got.values()) < reduce.KEEP, (route.name, got)


def test_reduce_report_keeps_every_figure():
    rows = built_rows(spef.REPORT)
    assert {r["source"] for r in rows} == {"fit", "route"}
    assert len([r for r in rows if r["source"] == "route"]) == 3 * len(routes.read_table(CASES))
    for r in rows:
        for key in ("r_path_error", "c_total_error", "elmore_error"):
            assert float(r[key]) < reduce.KEEP, (r["net"], r["model"], key)


def test_spef_written_exactly_where_the_scope_allows_and_equals_its_model():
    pairs = {(p.model, p.layer): p for p in scope.pairs()}
    checked = 0
    for route in [r for r in routes.read_table(CASES) if r.set in stage.CHECK_SETS]:
        net = reduce.net_name(route.layer, route.length_um)
        for model in reduce.MODELS:
            pair = pairs.get((model, route.layer))
            path = spef.spef_path(BUILD, model, net)
            if pair is None or not pair.allows(route.length_um):
                assert not path.exists(), path
                continue
            written = spef.read_spef_file(path)[spef.NET]
            want = reduce.read_model(BUILD, model, net).tree
            back = rctree.RCTree(spef.DRIVER_PIN, written.resistors, written.caps)
            assert back.r_path(spef.LOAD_PIN) == pytest.approx(want.r_path(reduce.LOAD), rel=1e-9)
            assert back.c_total() == pytest.approx(want.c_total(), rel=1e-9)
            assert back.elmore(spef.LOAD_PIN) == pytest.approx(want.elmore(reduce.LOAD), rel=1e-9)
            checked += 1
    assert checked > 0


def test_step_delay_report_covers_every_route_within_elmore():
    rows = built_rows(step.STEP_REPORT)
    names = {r["tree"] for r in rows if r["kind"] == "route"}
    assert names == {r.name for r in routes.read_table(CASES)}
    assert any(r["kind"] == "random" for r in rows)
    for r in rows:
        assert float(r["t50_over_elmore"]) <= 1 + step.STEP_RESOLUTION, r


def test_wires_of_one_layer_are_that_layers_sessions_only():
    todo = check.jobs("wires", BUILD, resolve("tt"), layers=("met2", "met2"))
    assert [j.name for j in todo] == ["wires-tt-inv_1-met2", "wires-tt-buf_8-met2"]
    assert all(j.args[2] == "met2" for j in todo)
    # buf_8's sessions are the heaviest, so they start first
    assert todo[1].weight > check.SESSION_SECONDS["step-delay"] > todo[0].weight > 0


def test_wire_delays_rise_with_length_on_every_set_b_series():
    rows = built_rows(check.REPORT)
    for r in rows:
        for key in ("length_um", "ref_delay_ps", "model_delay_ps"):
            r[key] = float(r[key])
    check.check_rising(rows)


def test_stage_delay_against_olra_liberty():
    """Second simulation: inv_1 driving 30 um of met5 (about 2.6 fF) into an inv_1. The stage
    delay is nearly the driver's own, so OLRA's rc Liberty interpolated at the 50 ps input slew
    and the wire C plus the receiver's pin C gives the same delay within 5 %."""
    lib = BUILD / "lib" / "rc" / "olra_tt.lib"
    if not lib.is_file():
        pytest.fail(f"missing {lib}: run the flow first")
    cell = liberty_model.read_kit_cell(lib, "sky130_fd_sc_hd__inv_1")
    timing = cell.output_pins[0].timing[0]
    pin = {p.name: p for p in cell.input_pins}["A"]
    data = json.loads((BUILD / "wires" / "inv_1" / "met5.json").read_text())
    point = [p for p in data["points"] if p["length_um"] == 30][0]
    route = [r for r in routes.read_table(CASES) if r.name == "met5_30um"][0]
    wire_c = read_route(BUILD, route)["c_ff"] * 1e-3
    ref = point["stages"]["ref"]
    # input rises: the inverter's output (the receiver's input) falls
    for edge, table, pin_c in (("fall", timing.cell_fall, pin.fall_capacitance),
                               ("rise", timing.cell_rise, pin.rise_capacitance)):
        expected = nldm.interpolate(table, stage.INPUT_SLEW * 1e9, wire_c + pin_c) * 1e-9
        assert ref[f"delay_{edge}"] == pytest.approx(expected, rel=0.05), edge


SCOPE_ROW = re.compile(r"judged and written as SPEF up to (\d+) um.*?10 % past it, at (\d+) um, "
                       r"its stage delay lies ([-+][0-9.]+) % \([^)]*\) and its receiver-input "
                       r"slew ([-+][0-9.]+) %")


def scope_row_figures(line: str) -> dict | None:
    found = SCOPE_ROW.search(line)
    if not found:
        return None
    return {"greatest_um": float(found.group(1)), "past_um": int(found.group(2)),
            "delay_pct": float(found.group(3)), "slew_pct": float(found.group(4))}


def test_scope_row_figures_are_read_and_a_stale_slew_is_caught():
    line = ("olra:wires_scope:pi1/li1  pi1 on li1 is judged and written as SPEF up to 80 um only "
            "(olra/wires_scope.toml); 10 % past it, at 88 um, its stage delay lies -1.20 % "
            "(inv_1, receiver input fall) and its receiver-input slew +5.31 % (buf_8, receiver "
            "input rise) from the 100-segment wire")
    found = scope_row_figures(line)
    assert found == {"greatest_um": 80.0, "past_um": 88, "delay_pct": -1.2, "slew_pct": 5.31}
    assert found["slew_pct"] != pytest.approx(5.42, abs=0.1)
    assert scope_row_figures(line.replace("receiver-input slew", "slew")) is None


def test_every_greatest_length_stands_on_pending_with_the_run_figure():
    """Each pi1 and elmore pair past its greatest length has its row, and the row's delay and
    slew figures are the ones this build measured, within 0.1 point."""
    rows = {r["figure"]: r for r in built_rows(check.FIGURES)}
    pending = (ROOT / "signoff" / "pending").read_text()
    for pair in scope.pairs():
        if pair.greatest_um is None:
            continue
        key = f"olra:wires_scope:{pair.model}/{pair.layer}"
        line = [ln for ln in pending.splitlines() if ln.startswith(key + " ")]
        assert len(line) == 1, key
        found = scope_row_figures(line[0])
        assert found, line[0]
        assert found["greatest_um"] == pair.greatest_um, key
        assert found["past_um"] == pair.past_um, key
        delay = float(rows[f"past_{pair.model}_{pair.layer}"]["signed"])
        slew = float(rows[f"past_slew_{pair.model}_{pair.layer}"]["signed"])
        assert found["delay_pct"] == pytest.approx(delay, abs=0.1), key
        assert found["slew_pct"] == pytest.approx(slew, abs=0.1), key


# ---------------------------------------------------------------- grids and midpoints

def built_libraries():
    out = []
    for variant in ("rc", "c", "plain"):
        path = BUILD / "lib" / variant / "olra_tt.lib"
        if not path.is_file():
            pytest.fail(f"missing {path}: run the flow first (make run)")
        out.append((variant, liberty_model.read_library(path)))
    return out


def test_written_tables_stand_on_committed_grids_of_this_build():
    """Every timing and power table of each written library is on its arc's committed grid,
    refined on this build's inputs; an arc whose grid misses is not written."""
    committed = {e.key: e for e in grids.read()}
    for variant, lib in built_libraries():
        for cell in lib.cells:
            short = kit.short_name(cell.name)
            inputs = grids.inputs_of(short, variant, resolve("tt"), BUILD)
            for pin in cell.output_pins:
                for t in pin.timing:
                    entry = committed[(variant, "tt", short, t.related_pin, pin.name)]
                    assert entry.digest == grids.digest(inputs), entry.name
                    assert entry.holds, f"{entry.name} is written but its grid misses"
                    for kind in liberty_model.TABLES:
                        table = getattr(t, kind)
                        assert table.index_1 == pytest.approx(entry.index_1, rel=1e-9)
                        assert table.index_2 == pytest.approx(entry.index_2, rel=1e-9)
                for w in pin.internal_power:
                    entry = committed[(variant, "tt", short, w.related_pin, pin.name)]
                    assert w.rise_power.index_1 == pytest.approx(entry.index_1, rel=1e-9)


def midpoint_rows(cell, variant):
    rows = built_rows(f"midpoints_{variant}_tt_{cell}.csv")
    if not rows:
        pytest.fail(f"no midpoint rows for {cell} {variant}")
    return rows


@pytest.mark.parametrize("cell, variant, corner", refine.SAMPLE)
def test_sample_midpoints_all_measured_and_holding(cell, variant, corner):
    rows = midpoint_rows(cell, variant)
    for entry in (e for e in grids.read() if (e.cell, e.variant, e.corner) == (cell, variant, corner)):
        n1, n2 = len(entry.index_1), len(entry.index_2)
        mine = [r for r in rows if r["arc"] == f"{entry.related_pin}->{entry.output}"]
        assert len(mine) == ((2 * n1 - 1) * (2 * n2 - 1) - n1 * n2) * len(refine.TIMING)
        assert max(float(r["excess"]) for r in mine) <= 1


def test_midpoint_against_a_second_simulation():
    """The sample's slowest-to-interpolate cell_fall midpoint of A->Y (of at least 20 ps), measured
    again by a deck written here: a PWL ramp of slew / 0.6 on A, B and C held at vdd."""
    rows = [r for r in midpoint_rows("nand3_2", "c") if r["arc"] == "A->Y"
            and r["kind"] == "cell_fall" and abs(float(r["ngspice_ps"])) >= 20]
    row = max(rows, key=lambda r: float(r["excess"]))
    slew, load = float(row["slew_ns"]), float(row["load_pf"])
    ramp_ns = slew / 0.6
    netlist = BUILD / "extract" / "c" / "sky130_fd_sc_hd__nand3_2.spice"
    got_ps = ramp_delay("nand3_2 (c) A->Y cell_fall at a midpoint of its committed grid",
                        netlist.resolve(),
                        "X1 a vpwr vpwr 0 0 vpwr vpwr y sky130_fd_sc_hd__nand3_2", "y", "FALL",
                        load, ramp_ns, f"tran 0.1p {0.05 + ramp_ns + 8:.4f}n") * 1e12
    assert got_ps == pytest.approx(float(row["ngspice_ps"]), rel=0.01)


def test_receiver_slew_against_a_second_simulation():
    """Second simulation of a wire-check figure: buf_8 driving the pi1 model of 150 um of li1
    into an inv_1 loaded by an inv_1, in a deck written here (PWL ramp of 50 ps / 0.6, one
    rising input). The receiver input's 20-80 % slew and the stage delay agree with the check's
    within 1 %, which catches a swapped edge or a slew taken at the wrong node."""
    data = json.loads((BUILD / "wires" / "buf_8" / "li1.json").read_text())
    point = [p for p in data["points"] if p["length_um"] == 150][0]
    want = point["stages"]["pi1"]
    model = reduce.read_model(BUILD, "pi1", "li1_150um").tree
    assert model.resistors[0][:2] == ("drv", "load") and len(model.resistors) == 1
    r_wire = model.resistors[0][2]
    ramp_ns = stage.INPUT_SLEW * 1e9 / 0.6
    extract = BUILD / "extract" / "rc"
    deck = f"""* second simulation: buf_8, pi1 of li1_150um, inv_1 receiver loaded by an inv_1
.lib "{kit.models_lib()}" tt
.include "{(extract / 'sky130_fd_sc_hd__buf_8.spice').resolve()}"
.include "{(extract / 'sky130_fd_sc_hd__inv_1.spice').resolve()}"
.temp 25
Vdd vpwr 0 1.8
Vin in 0 PWL(0 0 0.1n 0 {0.1 + ramp_ns:.6f}n 1.8)
Xdrv in 0 0 vpwr vpwr drv sky130_fd_sc_hd__buf_8
Cnear drv 0 {model.caps['drv']:.9e}
Rwire drv load {r_wire:.6f}
Cfar load 0 {model.caps['load']:.9e}
Xrcv load 0 0 vpwr vpwr out sky130_fd_sc_hd__inv_1
Xld out 0 0 vpwr vpwr end sky130_fd_sc_hd__inv_1
.control
tran 0.05p 1.5n
meas tran s TRIG v(load) VAL=0.36 RISE=1 TARG v(load) VAL=1.44 RISE=1
meas tran d TRIG v(in) VAL=0.9 RISE=1 TARG v(load) VAL=0.9 RISE=1
print s
print d
quit
.endc
.end
"""
    for port in ("A", "VGND", "VNB", "VPB", "VPWR"):
        assert kit.port_order("buf_8").index(port) == kit.port_order("inv_1").index(port)
    got = ngspice_values(deck, ["s", "d"])
    assert got["s"] == pytest.approx(want["slew_rise"], rel=0.01)
    assert got["d"] == pytest.approx(want["delay_rise"], rel=0.01)


def test_buf_8_cell_rise_at_a_large_load_against_a_second_simulation():
    """buf_8 (rc) cell_rise at the grid point of its largest load and the slew below the middle
    of its index, measured again by a deck written here: the rc netlist, a PWL ramp of
    slew / 0.6 and a 1 ps maximum step, in place of the session's sized window and step."""
    lib = BUILD / "lib" / "rc" / "olra_tt.lib"
    if not lib.is_file():
        pytest.fail(f"missing {lib}: run the flow first")
    timing = liberty_model.read_kit_cell(lib, "sky130_fd_sc_hd__buf_8").output_pins[0].timing[0]
    table = timing.cell_rise
    i, j = (len(table.index_1) - 1) // 2, len(table.index_2) - 1
    slew, load = table.index_1[i], table.index_2[j]
    assert load >= 1.0, f"the largest load of buf_8's grid is {load} pF"
    ramp_ns = slew / 0.6
    netlist = BUILD / "extract" / "rc" / "sky130_fd_sc_hd__buf_8.spice"
    stop_ns = 0.05 + ramp_ns + 3 * table.values[i][j] + 1
    got_ns = ramp_delay(f"buf_8 (rc) A->X cell_rise at {slew} ns, {load} pF", netlist.resolve(),
                        "X1 a 0 0 vpwr vpwr x sky130_fd_sc_hd__buf_8", "x", "RISE", load, ramp_ns,
                        f"tran 1p {stop_ns:.4f}n 0 1p") * 1e9
    assert table.values[i][j] == pytest.approx(got_ns, rel=0.01), (slew, load)


# ---------------------------------------------------------------- listed points between grid points

POINTS = ROOT / "tests" / "cases" / "points.csv"
PENDING = ROOT / "signoff" / "pending"
CONFIG = {"rc": "cells-rc", "c": "cells-c", "plain": "plain"}


def read_points(path=POINTS):
    lines = [ln for ln in Path(path).read_text().splitlines() if ln and not ln.startswith("#")]
    found = list(csv.DictReader(lines))
    if not found:
        raise ValueError(f"{path}: no points")
    for row in found:
        try:
            row["slew"], row["load"] = float(row["slew_ns"]), float(row["load_pf"])
            if row["kind"] not in refine.TIMING or row["corner"] != "tt":
                raise ValueError(row["kind"])
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: garbled point {row}") from None
    return found


def point_in_ngspice(char, arc, variant, kind, slew, load, folder):
    """The written arc's `kind` at (slew ns, load pF) by the writer's rule, in a deck written
    here: each side state's own instance driven by a PWL ramp of slew / 0.6 into its load; the
    state with the greatest delay of the edge gives the transition."""
    edge = "rise" if "rise" in kind else "fall"
    cell = kit.short_name(char["cell"])
    output = arc["output"] if "output" in arc else char["outputs"][0]
    netlist = netlist_path(cell, variant, BUILD)
    ramp = slew / 0.6
    lines = [f"* second simulation: {cell} {arc['pin']}->{output} {kind} at {slew} ns, {load} pF",
             f'.lib "{kit.models_lib()}" tt', f'.include "{netlist.resolve()}"', ".temp 25",
             "Vp vp 0 1.8"]
    meas = []
    for k, st in enumerate(arc["states"]):
        rising_in = (edge == "rise") == (st["sense"] == "positive_unate")
        a, b = ("0", "1.8") if rising_in else ("1.8", "0")
        lines.append(f"V{k} in{k} 0 PWL(0 {a} 50p {a} {50e-12 + ramp * 1e-9:.9g} {b})")
        nets = {"VGND": "0", "VNB": "0", "VPB": "vp", "VPWR": "vp", arc["pin"]: f"in{k}",
                output: f"y{k}", **{q: ("vp" if v else "0") for q, v in st["side"].items()}}
        lines.append(f"X{k} {' '.join(nets[q] for q in kit.port_order(cell))} {char['cell']}")
        lines.append(f"C{k} y{k} 0 {load}p")
        IN, OUT = ("RISE" if rising_in else "FALL"), edge.upper()
        lo, hi = (0.36, 1.44) if edge == "rise" else (1.44, 0.36)
        meas += [f"meas tran d{k} TRIG v(in{k}) VAL=0.9 {IN}=1 TARG v(y{k}) VAL=0.9 {OUT}=1",
                 f"meas tran t{k} TRIG v(y{k}) VAL={lo} {OUT}=1 TARG v(y{k}) VAL={hi} {OUT}=1"]
    names = [f"{m}{k}" for k in range(len(arc["states"])) for m in "dt"]
    deck = "\n".join(lines + [".control", f"tran 0.1p {0.05 + ramp + 3:.4f}n 0 0.1p", *meas,
                              *[f"print {n}" for n in names], "quit", ".endc", ".end", ""])
    got = ngspice_values(deck, names, folder)
    k = max(range(len(arc["states"])), key=lambda s: (got[f"d{s}"], -s))
    return (got[f"d{k}"] if kind.startswith("cell_") else got[f"t{k}"]) * 1e9


def point_by_characterisation(case, char, folder):
    """The written arc's value at the point, measured as the midpoints are: the characterisation's
    own session (each state's transient, the related pin running 0 -> vdd -> 0) and the writer's
    rule (olra.cells.tables.point_values)."""
    from olra.cells import characterise, tables
    cell, variant, corner = case["cell"], case["variant"], case["corner"]
    need = [[(case["slew"], case["load"])] if a["pin"] == case["related_pin"] else []
            for a in char["arcs"]]
    got = characterise.session(cell, resolve(corner), variant, BUILD, folder / "run",
                               characterise.plan(cell, resolve(corner)), need, leakage=False)
    a = next(k for k, arc in enumerate(char["arcs"]) if arc["pin"] == case["related_pin"])
    return tables.point_values(char, char["arcs"][a], got["arcs"][a][0])[case["kind"]]


def point_problems(case, table_ns, session_ns, settled_ns, left_out, reason):
    """A listed point that misses (against the characterisation's own measurement, as the
    midpoints are judged) keeps its cell out, and its row quotes that figure and the one from a
    settled start; one that holds must leave the row."""
    err = (table_ns / session_ns - 1) * 100
    settled = (table_ns / settled_ns - 1) * 100
    what = (f"{case['related_pin']}->{case['output']} {case['kind']} at {case['slew_ns']} ns and "
            f"{case['load'] * 1e3:g} fF")
    misses = refine.excess(table_ns, session_ns) > 1
    quoted = re.search(re.escape(what) + r" lies ([+-]\d+\.\d+) % in the characterisation's "
                       r"transient and ([+-]\d+\.\d+) % from a settled start", reason or "")
    if not misses:
        return [f"{what} holds at {err:+.2f} %"] + (
            [f"{what}: the row still quotes it"] if quoted else [])
    if not left_out:
        return [f"{what} misses at {err:+.2f} % and {case['cell']} is delivered"]
    if quoted is None:
        return [f"{what} misses at {err:+.2f} % and the cell's row does not quote it"]
    out = []
    for name, q, built in (("transient", quoted.group(1), err), ("settled", quoted.group(2),
                                                                  settled)):
        if abs(float(q) - built) > 0.1:
            out.append(f"{what}: the row quotes {q} % ({name}), the build measured {built:+.2f} %")
    return out


def test_listed_points_between_grid_points(tmp_path):
    """Each listed point measured by the characterisation's own session and, as a second
    simulation, by a deck of this test's own that starts settled."""
    from olra.cells import delivered, tables
    from test_left_out import pending_rows
    rows = pending_rows(PENDING.read_text())
    found = []
    for n, case in enumerate(read_points()):
        char = tables.load_char(case["variant"], case["corner"], case["cell"], BUILD)
        arc = next(a for a in char["arcs"] if a["pin"] == case["related_pin"])
        timing = tables.arc_tables(char, arc)[0]
        table_ns = nldm.interpolate(getattr(timing, case["kind"]), case["slew"], case["load"])
        folder = tmp_path / str(n)
        folder.mkdir()
        session_ns = point_by_characterisation(case, char, folder)
        settled_ns = point_in_ngspice(char, arc, case["variant"], case["kind"], case["slew"],
                                      case["load"], folder)
        left = any(case["cell"] in delivered.left_out_for(case["variant"], case["corner"], key)
                   for key in delivered.CELL_KEYS)
        key = f"{CONFIG[case['variant']]}:liberty:{kit.full_name(case['cell'])}/tt/present"
        found += point_problems(case, table_ns, session_ns, settled_ns, left, rows.get(key))
    assert found == []


CASE = {"related_pin": "S", "output": "Y", "kind": "rise_transition", "slew_ns": "0.1745",
        "load": 0.000682, "cell": "mux2i_1"}
WHAT = "S->Y rise_transition at 0.1745 ns and 0.682 fF"
QUOTE = f"{WHAT} lies +5.12 % in the characterisation's transient and +3.73 % from a settled start"


@pytest.mark.parametrize("table, left, reason, words", [
    (0.08317, True, f"{QUOTE} (run X)", None),
    (0.08317, True, QUOTE.replace("+5.12", "+5.00"), "the row quotes +5.00 % (transient)"),
    (0.08317, True, QUOTE.replace("+3.73", "+3.60"), "the row quotes +3.60 % (settled)"),
    (0.08317, True, "no figure", "the cell's row does not quote it"),
    (0.08317, False, QUOTE, "misses at +5.12 % and mux2i_1 is delivered"),
    (0.08307, True, QUOTE, "holds at +4.99 %"),
])
def test_a_listed_point_stays_true(table, left, reason, words):
    # 83.17 against 79.12 ps is +5.12 % and 4.05 ps, past 5 % and 2 ps; 83.07 is +4.99 %;
    # 83.17 against 80.18 ps is +3.73 %
    got = point_problems(CASE, table, 0.07912, 0.08018, left, reason)
    if words is None:
        assert got == []
    else:
        assert words in " ".join(got)


def test_a_missing_or_garbled_points_list_fails(tmp_path):
    head = "variant,corner,cell,related_pin,output,kind,slew_ns,load_pf,found_by\n"
    reader_refuses(read_points, tmp_path / "points.csv", "# x\n" + head, "no points",
                   [head + "c,tt,mux2i_1,S,Y,rise_slew,0.1,0.001,x\n"], "garbled point")
