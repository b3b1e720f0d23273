"""The Resizer peer: its statuses and rows, the match to OLRA's L_s, and openroad itself."""
import csv
import shutil
import subprocess
from pathlib import Path

import pytest
from kitcheck import built_rows

from olra.core import kit
from olra.core.corner import resolve
from olra.core.errors import OlraError
from olra.timing import peers

ROOT = Path(__file__).parent.parent
BUILD = ROOT / "build"


def full_rows(cell="buf_8", way="kit_layer"):
    return [{"cell": cell, "way": way, "layer": layer, "state": state, "r_ohm_per_m": 1.0,
             "c_f_per_m": 1e-10, "length_m": 1e-3, "target_rise_s": 0.0, "target_fall_s": 0.0}
            for layer in kit.LAYERS for state in peers.STATES]


def test_a_crash_is_a_failed_row_not_a_skip():
    assert peers.status(-11, [], "test") == "crash: signal 11 (SIGSEGV)"
    assert peers.status(0, full_rows(), "test") == "ok"


@pytest.mark.parametrize("code, rows, message", [
    (1, [], "exit 1"),
    (0, full_rows()[:-1], "not every layer in both states"),
    (0, full_rows() + full_rows()[:1], "not every layer in both states"),
])
def test_an_exit_with_rows_missing_fails(code, rows, message):
    with pytest.raises(OlraError, match=message):
        peers.status(code, rows, "test")


@pytest.mark.parametrize("fields, message", [
    (["buf_8", "olra", "met2", "fresh", "1", "2", "3", "4"], "8 fields"),
    (["buf_8", "olra", "met2", "fresh", "1", "2", "x", "4", "5"], "length_m is 'x'"),
    (["buf_8", "olra", "met2", "fresh", "1", "2", "-3", "4", "5"], "length_m is -3"),
    (["buf_8", "olra", "met2", "fresh", "1", "2", "nan", "4", "5"], "length_m is nan"),
])
def test_garbled_openroad_row_fails(fields, message):
    with pytest.raises(OlraError, match=message):
        peers._row(fields, "test")


def fake_runs(monkeypatch, crashed):
    def run_one(cell, way, build, run_dir, corner):
        if cell in crashed:
            return {"cell": cell, "way": way, "rows": [], "status": "crash: signal 11 (SIGSEGV)"}
        rows = full_rows(cell, way)
        for r in rows:
            if r["state"] == "after":
                r["target_rise_s"], r["target_fall_s"] = (1.3e-10, 8e-11) if way != "olra" \
                    else (1.2e-10, 6e-11)
        return {"cell": cell, "way": way, "rows": rows, "status": "ok"}
    monkeypatch.setattr(peers, "run_one", run_one)
    monkeypatch.setenv("OLRA_WORKERS", "1")


def test_a_known_crash_stands_as_its_rows(tmp_path, monkeypatch):
    fake_runs(monkeypatch, crashed=peers.CRASHES)
    peers.run_resizer(tmp_path, resolve("tt"))
    rows = list(csv.DictReader(ln for ln in (tmp_path / "report" / peers.RESIZER).open()
                               if not ln.startswith("#")))
    crashed = [r for r in rows if r["cell"] in peers.CRASHES]
    assert len(crashed) == 12 * len(peers.CRASHES)
    assert all(r["status"].startswith("crash") and r["length_um"] == "" for r in crashed)
    assert peers.slews_for(tmp_path, "buf_8") == ((0.0, 0.0), (1.3e-10, 8e-11), (1.2e-10, 6e-11))
    assert peers.slews_for(tmp_path, "nand3_2") == ()


def test_a_crash_of_a_buffer_fails_the_step(tmp_path, monkeypatch):
    fake_runs(monkeypatch, crashed=("clkbuf_4",))
    with pytest.raises(OlraError, match="openroad clkbuf_4 kit_layer: crash: signal 11"):
        peers.run_resizer(tmp_path, resolve("tt"))


def test_matching_slews():
    layer = {"l_s_at_slews": [{"rise_slew_s": 0.0, "fall_slew_s": 0.0, "l_s_um": 1.0},
                              {"rise_slew_s": 1.2e-10, "fall_slew_s": 6e-11, "l_s_um": 2.0}]}
    assert peers.matching(layer, 0.0, 0.0)["l_s_um"] == 1.0
    assert peers.matching(layer, 1.2e-10, 6e-11)["l_s_um"] == 2.0
    assert peers.matching(layer, 6e-11, 1.2e-10) is None
    assert peers.matching(layer, 1.2001e-10, 6e-11) is None
    assert peers.matching({}, 0.0, 0.0) is None


def report_rows(tmp_path, monkeypatch, length_um, edges, olra=2000.0):
    fake_runs(monkeypatch, crashed=peers.CRASHES)
    peers.run_resizer(tmp_path, resolve("tt"))
    path = tmp_path / "report" / peers.RESIZER
    text = path.read_text().replace(",1000,", f",{length_um:g},")
    path.write_text(text)
    monkeypatch.setattr(peers, "table_edges", lambda lib, cell, corner: edges)
    monkeypatch.setattr(peers, "liberty_of", lambda way, build, corner: Path("x"))
    layers = {layer: {"l_s_at_slews": [
        {"rise_slew_s": a, "fall_slew_s": b, "l_s_um": olra, "l_s_edge": "rise",
         "l_s_bracket_um": [olra * 0.95, olra * 1.05]}
        for a, b in ((0.0, 0.0), (1.3e-10, 8e-11), (1.2e-10, 6e-11))]} for layer in kit.LAYERS}
    monkeypatch.setattr(peers, "olra_l_s",
                        lambda build, cell: {"layers": layers} if cell == "inv_1" else None)
    # L_cap 3000 um everywhere, L_slew 1999 um on met2 alone: OLRA's 2000 um is past it there
    monkeypatch.setattr(peers, "drive_limits", lambda build: {
        ("inv_1", layer): (3000.0, 1999.0 if layer == "met2" else 2000.0)
        for layer in kit.LAYERS})
    peers.write_report(tmp_path, resolve("tt"))
    return list(csv.DictReader(ln for ln in (tmp_path / "report" / peers.REPORT).open()
                               if not ln.startswith("#")))


def test_report_sets_each_length_beside_olra(tmp_path, monkeypatch):
    # 1000 um of 0.1 fF/um and a 2 fF pin: 0.102 pF, just past a last load of 0.1019 pF
    edges = {"pin_pf": 0.002, "last_load_pf": 0.1019, "first_slew_ns": 0.01, "last_slew_ns": 1.5}
    rows = report_rows(tmp_path, monkeypatch, 1000, edges)
    inv = [r for r in rows if r["cell"] == "inv_1"]
    assert all(float(r["error_pct"]) == pytest.approx(-50.0) for r in inv)
    assert all(r["past_load"] == "yes" for r in inv)
    assert all(float(r["olra_l_s_bracket_pct"]) == pytest.approx(10.0) for r in inv)
    assert {r["olra_l_s_past"] for r in inv if r["layer"] == "met2"} == {"L_slew"}
    assert {r["olra_l_s_past"] for r in inv if r["layer"] != "met2"} == {"no"}
    assert {r["headline"] for r in rows} == {"no"}
    assert {r["slew_in_tables"] for r in inv if r["state"] == "fresh"} == {"below"}
    assert {r["slew_in_tables"] for r in inv if r["state"] == "after"} == {"inside"}
    assert {r["note"] for r in rows if r["cell"] == "buf_8"} == {"OLRA's L_s: not run in this build"}
    assert {r["note"] for r in rows if r["cell"] == "nand3_2"} == \
        {"not run: openroad crash: signal 11 (SIGSEGV) in Resizer::findMaxWireLength"}


def test_report_load_at_the_last_index_is_inside(tmp_path, monkeypatch):
    edges = {"pin_pf": 0.002, "last_load_pf": 0.102, "first_slew_ns": 0.01, "last_slew_ns": 1.5}
    rows = report_rows(tmp_path, monkeypatch, 1000, edges)
    inv = [r for r in rows if r["cell"] == "inv_1"]
    assert {r["past_load"] for r in inv} == {"no"}
    # a headline row has neither flag: every layer but met2
    assert {r["layer"] for r in inv if r["headline"] == "yes"} == set(kit.LAYERS) - {"met2"}


def need_openroad():
    if shutil.which("openroad") is None:
        pytest.fail("openroad is missing")


def direct_length(tmp_path, cell, rc_line):
    """find_buffer_max_wire_length in a script of this test's own, in um."""
    lef = kit.pdk_root() / "libs.ref/sky130_fd_sc_hd"
    script = tmp_path / "direct.tcl"
    script.write_text("\n".join([
        f"read_lef {lef}/techlef/sky130_fd_sc_hd__nom.tlef",
        f"read_lef {lef}/lef/sky130_fd_sc_hd.lef",
        f"read_liberty {resolve('tt').kit_lib}",
        f"read_verilog {ROOT / 'sta' / 'empty.v'}", "link_design empty", rc_line,
        f"puts \"length [rsz::find_buffer_max_wire_length [get_lib_cells */sky130_fd_sc_hd__{cell}]"
        f" [sta::cmd_scene]]\"", "exit", ""]))
    out = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=300, cwd=tmp_path).stdout
    line = next((ln for ln in out.splitlines() if ln.startswith("length ")), None)
    if line is None:
        pytest.fail(f"openroad printed no length:\n{out[-2000:]}")
    return float(line.split()[1]) * 1e6


def resizer_row(cell, way, layer, state):
    rows = built_rows(peers.RESIZER)
    return next(r for r in rows if (r["cell"], r["way"], r["layer"], r["state"])
                == (cell, way, layer, state))


def test_the_script_gives_a_direct_runs_length(tmp_path):
    need_openroad()
    direct = direct_length(tmp_path, "buf_8", "set_wire_rc -layer met2")
    assert float(resizer_row("buf_8", "kit_layer", "met2", "fresh")["length_um"]) \
        == pytest.approx(direct, abs=0.5)


def test_explicit_techlef_rc_in_liberty_units_gives_the_layer_figure(tmp_path):
    """set_wire_rc takes kOhm/um and pF/um; ohm and fF as given would give about 2.6 um."""
    need_openroad()
    t = kit.techlef_layer("met2")
    explicit = direct_length(tmp_path, "buf_8", f"set_wire_rc -resistance {t.r_per_um / 1000:.9g} "
                                                f"-capacitance {t.c_per_um / 1000:.9g}")
    assert explicit == pytest.approx(float(resizer_row("buf_8", "kit_layer", "met2",
                                                       "fresh")["length_um"]), abs=0.5)


def fake_openroad(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    tool = folder / "openroad"
    tool.write_text("#!/bin/sh\n" + body + "\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{__import__('os').environ['PATH']}")


@pytest.mark.parametrize("body, ended", [
    ("kill -SEGV $$", "crash: signal 11 (SIGSEGV)"),
    ("exit 1", "failed: "),
])
def test_a_known_crash_cell_stands_as_not_run_however_it_ends(tmp_path, monkeypatch, body, ended):
    fake_openroad(tmp_path, monkeypatch, body)
    got = peers.run_one("nand3_2", "kit_layer", tmp_path, tmp_path / "run", resolve("tt"))
    assert got["status"].startswith(ended) and got["rows"] == []


def test_an_exit_of_a_buffer_cell_fails(tmp_path, monkeypatch):
    fake_openroad(tmp_path, monkeypatch, "exit 1")
    with pytest.raises(OlraError, match="exit 1"):
        peers.run_one("buf_8", "kit_layer", tmp_path, tmp_path / "run", resolve("tt"))
