"""Yosys maps a small design to each written library, and OpenSTA times it with no warning."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest
from kitcheck import built

from olra.cells import delivered, liberty_model
from olra.core import kit, sta
from olra.core.corner import resolve

ROOT = Path(__file__).parent.parent
BUILD = ROOT / "build"
CASES = ROOT / "tests" / "cases" / "yosys"
DESIGN = CASES / "olra_map.v"
TOP = "olra_map"
# ABC's mapper needs three cell classes and a 2-input AND, NAND, OR or NOR gate; and2_2 gives
# every written Liberty one (nor2_1 is left out of each). ABC's default script in Yosys (&nf)
# stops on an assertion where no such gate is found, so we run its standard mapper, which gives
# the reason. A library whose cells have a pin with no timing group stops ABC on its assertion
# that a gate's delay is positive (run ABC-1 of reports/summary.md).
ABC_SCRIPT = "+strash;map"
TWO_CLASSES = "Library with only 2 cell classes cannot be used."
DELAY_ASSERTION = ("Abc_SclProduceGenlibStr(SC_Lib*, float, float, int, int, int*): "
                   "Assertion `Delay > 0' failed.")
CANNOT_MAP: dict[str, str] = {}
YOSYS_TIMEOUT = 120


def built_library(variant: str) -> Path:
    return built(BUILD / "lib" / variant / "olra_tt.lib")


def yosys_map(lib: Path, work: Path) -> tuple[subprocess.CompletedProcess, Path, Path]:
    work.mkdir(parents=True, exist_ok=True)
    mapped, stat = work / "mapped.v", work / "stat.txt"
    script = (f"read_verilog {DESIGN}; synth -top {TOP}; abc -liberty {lib} -script {ABC_SCRIPT}; "
              f"opt_clean; "
              f"tee -o {stat} stat -liberty {lib}; write_verilog -noattr {mapped}")
    # Yosys 0.69 and its yosys-abc deadlock on their pipe (yosys in a pipe read, abc in a
    # select on its stdin) when TERM is unset or dumb, as under `env -i`, and the temporary
    # folder's path is longer than about 35 characters, as pytest's are. ABC's folder is kept
    # short here; the outputs stay in `work`.
    with tempfile.TemporaryDirectory(prefix="y", dir="/tmp") as short:
        env = dict(os.environ, TMPDIR=short)
        try:
            run = subprocess.run(["yosys", "-p", script], cwd=work, capture_output=True,
                                 text=True, timeout=YOSYS_TIMEOUT, env=env)
        except FileNotFoundError:
            pytest.fail("yosys is not on PATH")
        except subprocess.TimeoutExpired:
            pytest.fail(f"yosys passed its time-out of {YOSYS_TIMEOUT} s on {lib}")
    return run, mapped, stat


def instances(netlist: Path) -> set[str]:
    return set(re.findall(r"^\s*(\S+)\s+\S+\s*\(\s*$", netlist.read_text(), re.M))


def chip_area(stat: Path) -> float:
    found = re.findall(r"Chip area for (?:top )?module '\\?\S+':\s*([0-9.eE+-]+)", stat.read_text())
    if not found:
        pytest.fail(f"{stat}: stat -liberty gave no chip area")
    return float(found[-1])


def sta_times(lib: Path, netlist: Path, top: str, work: Path) -> str:
    script = work / "time.tcl"
    script.write_text("\n".join([
        f"read_liberty {lib}", f"read_verilog {netlist}", f"link_design {top}",
        "create_clock -name vclk -period 10",
        "set_input_delay 0 -clock vclk [all_inputs]",
        "set_output_delay 0 -clock vclk [all_outputs]",
        "report_checks -path_delay max -format full", ""]))
    out = sta.run_sta(script, work)
    if "slack" not in out or "data arrival time" not in out:
        pytest.fail(f"OpenSTA reported no path ({work / 'sta.out'})")
    return out


def cell_names(lib: Path) -> set[str]:
    return {c.name for c in liberty_model.read_library(lib).cells}


def check_maps(lib: Path, work: Path) -> None:
    run, mapped, stat = yosys_map(lib, work)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    used = instances(mapped)
    assert used and used <= cell_names(lib), f"cells outside {lib.name}: {used - cell_names(lib)}"
    assert chip_area(stat) > 0
    out = sta_times(lib, mapped, TOP, work)
    assert any(c in out for c in used)


def test_design_maps_with_the_kit_library(tmp_path):
    """Control: the script maps the design with the kit's tt Liberty and OpenSTA times it."""
    lib = resolve("tt").kit_lib
    run, mapped, stat = yosys_map(lib, tmp_path)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    used = instances(mapped)
    assert used and all(c.startswith("sky130_fd_sc_hd__") for c in used)
    assert chip_area(stat) > 0
    sta_times(lib, mapped, TOP, tmp_path)


@pytest.mark.parametrize("variant", [v for v, corner in delivered.pairs() if corner == "tt"])
def test_each_written_library_maps_or_gives_its_named_reason(variant, tmp_path):
    lib = built_library(variant)
    if variant not in CANNOT_MAP:
        check_maps(lib, tmp_path)
        return
    run, _, _ = yosys_map(lib, tmp_path)
    said = run.stdout + run.stderr
    assert run.returncode != 0, f"{variant} now maps: take it off CANNOT_MAP"
    assert CANNOT_MAP[variant] in said, said[-2000:]


@pytest.mark.parametrize("variant", [v for v, corner in delivered.pairs() if corner == "tt"])
def test_opensta_times_the_library_cells_with_no_warning(variant, tmp_path):
    lib = built_library(variant)
    names = cell_names(lib)
    full = lambda *cells: frozenset(f"sky130_fd_sc_hd__{c}" for c in cells)
    cases = {full("inv_1"): CASES / "inv_1.v",
             full("inv_1", "nand3_2"): CASES / "inv_1_nand3_2.v",
             full("inv_1", "clkbuf_4", "buf_8"): CASES / "inv_1_buffers.v",
             full("inv_1", "clkbuf_4", "buf_8", "mux2i_1"): CASES / "inv_1_buffers_mux2i_1.v",
             full("inv_1", "clkbuf_4", "buf_8", "nand3_2", "mux2i_1"): CASES / "five_cells.v"}
    usable = [cells for cells in cases if cells <= names]
    assert usable, f"no structural case for the cells of {lib}: {sorted(names)}"
    netlist = cases[max(usable, key=len)]
    out = sta_times(lib, netlist, "olra_cells", tmp_path)
    assert "sky130_fd_sc_hd__inv_1" in out


def test_mapping_check_fails_on_a_cell_outside_the_library(tmp_path):
    """The cell-set check bites: the kit-mapped netlist holds cells that OLRA's rc Liberty does
    not have."""
    run, mapped, _ = yosys_map(resolve("tt").kit_lib, tmp_path)
    assert run.returncode == 0
    outside = instances(mapped) - cell_names(built_library("rc"))
    assert outside and all(c.startswith("sky130_fd_sc_hd__") for c in outside)


def _cut(text: str, cell: str) -> str:
    """A Liberty's text without one cell group."""
    start = text.index(f'cell ("{cell}")')
    depth, k = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return text[:start] + text[k + 1:]
        k += 1


def test_a_library_without_a_two_input_gate_fails(tmp_path):
    text = built_library("rc").read_text()
    for cell in ("sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__and2_2"):
        if f'cell ("{cell}")' in text:
            text = _cut(text, cell)
    lib = tmp_path / "no_two_input.lib"
    lib.write_text(text)
    run, _, _ = yosys_map(lib, tmp_path / "work")
    assert run.returncode != 0 and TWO_CLASSES in run.stdout + run.stderr


def test_a_pin_without_a_timing_group_fails(tmp_path):
    """and2_2's B->X timing group taken out of a copy of the rc Liberty: ABC's pin delay of B is
    zero and it stops on its assertion."""
    text = built_library("rc").read_text()
    cell = text.index('cell ("sky130_fd_sc_hd__and2_2")')
    start = text.index('related_pin : "B"', cell)
    group = text.rindex("timing ()", cell, start)
    depth, k = 0, text.index("{", group)
    while True:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            break
        k += 1
    lib = tmp_path / "no_timing.lib"
    lib.write_text(text[:group] + text[k + 1:])
    run, _, _ = yosys_map(lib, tmp_path / "work")
    assert run.returncode != 0 and DELAY_ASSERTION in run.stdout + run.stderr


def test_garbled_library_fails_in_yosys(tmp_path):
    lib = tmp_path / "garbled.lib"
    lib.write_text('library ("x") {\n  cell ("a") {\n')
    run, _, _ = yosys_map(lib, tmp_path / "work")
    assert run.returncode != 0


def test_pending_row_stands_while_a_library_cannot_map():
    listed = any(line.split(None, 1)[0] == "olra:yosys_map"
                 for line in (ROOT / "signoff" / "pending").read_text().splitlines()
                 if line.strip() and not line.startswith("#"))
    assert listed == bool(CANNOT_MAP)


if __name__ == "__main__" and sys.argv[1:] == ["release"]:
    # make release: the same mapping and timing on each Liberty of the release build
    found = []
    for variant in [v for v, corner in delivered.pairs() if corner == "tt"]:
        lib = BUILD / "release" / "lib" / variant / "olra_tt.lib"
        with tempfile.TemporaryDirectory(prefix="map", dir="/tmp") as work:
            try:
                check_maps(lib, Path(work))
                print(f"release {variant}: {lib} maps the design and OpenSTA times it")
            except (Exception, pytest.fail.Exception) as exc:
                found.append(f"release {variant}: {lib}: {exc}")
    print("\n".join(found))
    sys.exit(1 if found else 0)
