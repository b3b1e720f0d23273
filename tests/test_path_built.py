"""The buffered met2 path that the flow ran, and its first stage simulated again."""
import csv
import shutil
from pathlib import Path

import pytest
from kitcheck import built_rows, need_sta, ngspice_values

from olra.cells.extract import netlist_path
from olra.core import kit, liberty_header
from olra.core.corner import resolve
from olra.core.errors import OlraError
from olra.core.measure import T_DELAY, Thresholds
from olra.timing import path, path_design, path_sta
from olra.wires import routes
from olra.wires.route_extract import read_route

ROOT = Path(__file__).parent.parent
BUILD = ROOT / "build"


def test_report_holds_each_configuration():
    v = path_design.variant(BUILD, resolve("tt"))
    got = {(r["library"], r["model"], r["calculator"], r["edge"]): r for r in built_rows(path.REPORT)}
    assert len(got) == 2 * len(path.configurations(v))
    for library, model, calc in path.configurations(v):
        for edge in path_design.EDGES:
            row = got[(library, model, calc, edge)]
            why = path_sta.not_timed(model, path_design.SEGMENT_UM)
            assert row["timed"] == ("no" if why else "yes")
            assert row["reason"] == (why or "")
            gated = (library, model, calc) == (f"olra_{v}", path_design.MODEL, path_sta.CALCULATORS[0])
            assert row["judged"] == ("yes" if gated else "no")
    # one ngspice run: every timed row has the same reference for its edge
    for edge in path_design.EDGES:
        refs = {r["ngspice_ps"] for r in got.values() if r["edge"] == edge and r["timed"] == "yes"}
        assert len(refs) == 1


def test_every_sdf_written_was_read_back():
    timed = [r for r in built_rows(path.REPORT) if r["timed"] == "yes"]
    written = sorted(p.stem for p in (BUILD / "sdf").glob("path-*.sdf"))
    assert written == sorted({f"path-{r['library']}-{r['model']}-{r['calculator']}"
                              for r in timed})
    for r in timed:
        assert abs(float(r["sdf_error_pct"])) <= path_sta.SDF_TOLERANCE * 100
    for name in written:
        out = (BUILD / "run" / f"{name}-sdf" / "sta.out").read_text()
        assert "@olra edge fall" in out and "Warning" not in out


def test_an_sdf_without_its_delays_misses_the_read_back_bound(tmp_path):
    """OpenSTA falls back on its own calculation for what an SDF leaves out, so the read-back
    comparison sees an SDF that lost its interconnect delays."""
    need_sta()
    v = path_design.variant(BUILD, resolve("tt"))
    name = f"path-olra_{v}-{path_design.MODEL}-{path_sta.CALCULATORS[0]}"
    good = BUILD / "sdf" / f"{name}.sdf"
    if not good.is_file():
        pytest.fail(f"missing {good}: run the flow first (make run)")
    lines = good.read_text().splitlines()
    bad = tmp_path / "no_interconnect.sdf"
    bad.write_text("\n".join(ln for ln in lines if "INTERCONNECT" not in ln) + "\n")
    lib = path_design.liberty_path(BUILD, v)
    back = path_sta.time_path(lib, tmp_path / "sdf", sdf_in=bad, corner=resolve("tt"))
    spef_timed = path_sta.time_path(lib, tmp_path / "spef", spef_path=path_sta.spef_file(BUILD, path_design.MODEL),
                                sdf_out=tmp_path / "again.sdf", corner=resolve("tt"))
    with pytest.raises(OlraError, match="the read-back SDF times the rise path"):
        path_sta.check_sdf(spef_timed["pins"], back["pins"], "test", resolve("tt"))


def test_stage_breakdown_adds_up_to_the_path():
    stages = built_rows(path.STAGE_REPORT)
    judged = {r["edge"]: r for r in built_rows(path.REPORT) if r["judged"] == "yes"}
    for edge in path_design.EDGES:
        mine = [r for r in stages if r["edge"] == edge]
        assert [r["pin"] for r in mine] == [p.name for p in path_design.pins(resolve("tt"))]
        for tool in ("sta", "ngspice"):
            total = sum(float(r[f"{tool}_incr_ps"]) for r in mine[1:])
            assert total == pytest.approx(float(mine[-1][f"{tool}_arrival_ps"]), rel=1e-5)
            assert total == pytest.approx(float(judged[edge][f"{tool}_ps"]), rel=1e-5)
        for r in mine:
            assert float(r["sta_slew_ps"]) > 0 and float(r["ngspice_slew_ps"]) > 0


def first_stage_deck(v, route, th, c):
    """clkbuf_4 driving the route as 100 segments into buf_8, whose output carries the route's C
    as one capacitor; the path deck's ramp; both edges."""
    ramp = th.ramp(path_design.INPUT_SLEW)
    win = 5e-9
    n = 100
    r, cap = route["r_ohm"] / n, route["c_ff"] * 1e-15 / n
    lines = [f"* test_path_built: the path's first stage alone, variant {v}",
             f'.lib "{kit.models_lib()}" {c.section}']
    for cell in ("clkbuf_4", "buf_8"):
        lines.append(f'.include "{netlist_path(cell, v, BUILD).resolve()}"')
    lines += [f".temp {c.temp}", f"Vdd vpwr 0 {c.vdd}", "Vgnd vgnd 0 0",
              f"Vin in 0 PULSE(0 {c.vdd} {T_DELAY} {ramp} {ramp} {win} 1)",
              kit.instance("Xd", "clkbuf_4", {"A": "in", "X": "w0"}),
              kit.instance("Xr", "buf_8", {"A": f"w{n}", "X": "far"}),
              f"Cfar far 0 {route['c_ff'] * 1e-15}"]
    for i in range(n):
        lines.append(f"Rw{i} w{i} w{i + 1} {r}")
    for i in range(n + 1):
        lines.append(f"Cw{i} w{i} 0 {cap / 2 if i in (0, n) else cap}")
    half = c.vdd / 2
    lines += [".control", f"tran 0.5p {2 * (win + ramp) + T_DELAY}",
              f"meas tran rise TRIG v(in) VAL={half} RISE=1 TARG v(w{n}) VAL={half} RISE=1",
              f"meas tran fall TRIG v(in) VAL={half} FALL=1 TARG v(w{n}) VAL={half} FALL=1",
              "print rise", "print fall", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_first_stage_again_in_a_deck_of_its_own():
    v = path_design.variant(BUILD, resolve("tt"))
    c = resolve(path_design.CORNER)
    th = Thresholds.from_header(liberty_header.read_kit_header(resolve(path_design.CORNER).kit_lib))
    assert th.input_rise == th.input_fall == 0.5
    route = read_route(BUILD, next(r for r in routes.read_table(routes.CASES)
                                   if r.name == "met2_1000um"))
    got = ngspice_values(first_stage_deck(v, route, th, c), ["rise", "fall"])
    stages = {(r["edge"], r["pin"]): r for r in built_rows(path.STAGE_REPORT)}
    for edge in path_design.EDGES:
        deck = float(stages[(edge, "u1/A")]["ngspice_arrival_ps"]) * 1e-12
        assert got[edge] == pytest.approx(deck, rel=0.01), edge


def test_sta_warning_on_reading_a_spef_fails(tmp_path):
    """A SPEF naming a pin the netlist lacks: OpenSTA warns, and the timing fails on it."""
    need_sta()
    good = path_sta.spef_file(BUILD, "pi3")
    if not good.is_file():
        pytest.fail(f"missing {good}: run the flow first (make run)")
    bad = tmp_path / "bad.spef"
    bad.write_text(good.read_text().replace("*I u4:A I", "*I u9:A I"))
    lib = path_design.liberty_path(BUILD, path_design.variant(BUILD, resolve("tt")))
    with pytest.raises(OlraError, match="OpenSTA: 'Warning"):
        path_sta.time_path(lib, tmp_path / "run", spef_path=bad, sdf_out=tmp_path / "out.sdf", corner=resolve("tt"))


def test_sta_warning_on_reading_an_sdf_fails(tmp_path):
    need_sta()
    good = BUILD / "sdf" / f"path-kit-{path_design.MODEL}-{path_sta.CALCULATORS[0]}.sdf"
    if not good.is_file():
        pytest.fail(f"missing {good}: run the flow first (make run)")
    bad = tmp_path / "bad.sdf"
    text = good.read_text()
    assert '(INSTANCE u3)' in text
    bad.write_text(text.replace("(INSTANCE u3)", "(INSTANCE u9)"))
    with pytest.raises(OlraError, match="OpenSTA: '(Warning|Error)"):
        path_sta.time_path(resolve(path_design.CORNER).kit_lib, tmp_path / "run", sdf_in=bad, corner=resolve("tt"))
