"""The Liberty modules: syntax and header (olra.core), NLDM interpolation, functions, the model
and its reader, and the writer.

Every table here is made-up test data. The kit is read for its header, pins, functions and
index grids only; no kit table value is asserted or copied.
"""
import shutil
import subprocess
import time
from dataclasses import fields, replace
from pathlib import Path

import pytest

from olra.cells import functions, liberty_model, liberty_writer, nldm
from olra.core import kit, liberty_header, liberty_syntax
from olra.core.corner import resolve
from olra.core.errors import OlraError

DATA = Path(__file__).parent / "cases" / "liberty"


# ---------------------------------------------------------------- parser

GOOD = '''/* test */ library (t) {
    a : 1.5 ;
    s : "x y";
    c (1, "two") ;
    g ("n") {
        values ("1, 2", \\
                "3, 4");
        empty () { }
    }
}
'''


def test_parse_groups_attributes_comments_continuation():
    lib = liberty_syntax.parse_liberty(GOOD, "good.lib")
    assert (lib.kind, lib.args, lib.attrs) == ("library", ("t",), {"a": "1.5", "s": "x y"})
    assert lib.complex == (("c", ("1", "two")),)
    g = lib.groups[0]
    assert (g.kind, g.args, g.where) == ("g", ("n",), "good.lib:5")
    assert g.complex == (("values", ("1, 2", "3, 4")),)
    assert g.groups[0].args == ()


@pytest.mark.parametrize("text, line, words", [
    ("library (t) {\n  a : 1;\n", 1, "not closed"),
    ("library (t) {\n}\n}\n", 3, "unbalanced"),
    ('library (t) {\n  a : "x;\n}', 2, "unterminated string"),
    ("library (t) {\n  /* a : 1;\n}", 2, "unterminated comment"),
    ("library (t) {\n  a : 1;\n  b @ 2;\n}", 3, "unparsed token"),
    ("library (t) {\n  a : 1\n  b : 2;\n}", 3, "expected ';'"),
    ("library (t) {\n  c (1 2);\n}", 2, "expected ','"),
    ("library (t) {\n  a : 1;\n  a : 2;\n}", 3, "given twice"),
])
def test_garbled_liberty_fails_naming_file_and_line(text, line, words):
    with pytest.raises(OlraError, match=f"bad.lib:{line}: .*{words}"):
        liberty_syntax.parse_liberty(text, "bad.lib")


@pytest.mark.parametrize("reader", [liberty_syntax.read_liberty, liberty_header.read_kit_header, liberty_model.read_library])
def test_missing_file_fails(tmp_path, reader):
    with pytest.raises(OlraError, match="missing Liberty file: .*nokit.lib"):
        reader(tmp_path / "nokit.lib")


# ---------------------------------------------------------------- header

def test_header_of_small_file():
    h = liberty_header.header_of(liberty_syntax.read_liberty(DATA / "small_header.lib"))
    assert (h.time_unit, h.capacitive_load_unit, h.nom_voltage) == ("1ns", (1.0, "pf"), 1.7)
    assert h.operating_conditions == liberty_header.OperatingConditions("xx_030C_1v70", 1.7, 1.0, 30.0, "balanced_tree")
    assert h.voltage_map == (("VGND", 0.0), ("VPWR", 1.7))


@pytest.mark.parametrize("name", [f.name for f in fields(liberty_header.Header)])
def test_header_missing_attribute_fails_naming_it(name):
    text = (DATA / "small_header.lib").read_text()
    if name == "operating_conditions":
        text = text.replace('operating_conditions ("xx_030C_1v70")', 'operating_conditions ("other")')
    else:
        text = "\n".join(line for line in text.splitlines() if not line.strip().startswith(name + " "))
    with pytest.raises(OlraError, match=name):
        liberty_header.header_of(liberty_syntax.parse_liberty(text, "cut.lib"))


# ---------------------------------------------------------------- the kit (read, never copied)

def test_read_kit_header_is_quick_and_complete():
    start = time.monotonic()
    h = liberty_header.read_kit_header(resolve("tt").kit_lib)
    assert time.monotonic() - start < 2.0
    assert (h.time_unit, h.voltage_unit, h.leakage_power_unit) == ("1ns", "1V", "1nW")
    assert h.default_operating_conditions == h.operating_conditions.name == "tt_025C_1v80"
    assert ("VPWR", 1.8) in h.voltage_map and h.delay_model == "table_lookup"
    assert [len(i) for i in liberty_header.kit_template(resolve("tt").kit_lib)] == [7, 7]


def test_read_kit_cell_pins_function_grid():
    start = time.monotonic()
    cell = liberty_model.read_kit_cell(resolve("tt").kit_lib, kit.full_name("nand3_2"))
    assert time.monotonic() - start < 5.0
    assert liberty_model.pin_directions(cell) == {"A": "input", "B": "input", "C": "input", "Y": "output"}
    y = liberty_model.output_pin(cell, "Y")
    assert y.function == "(!A) | (!B) | (!C)" and y.max_capacitance > 0
    index_1, index_2 = liberty_model.kit_index(cell, "Y", "A")
    assert len(index_1) == len(index_2) == 7 and index_1[0] == 0.01   # ns
    assert liberty_model.arc_timings(cell, "Y", "A")[0].cell_rise.origin.startswith("kit ")


def test_kit_cell_not_found_fails():
    with pytest.raises(OlraError, match="no cell nokit__inv_1"):
        liberty_model.read_kit_cell(resolve("tt").kit_lib, "nokit__inv_1")


def test_kit_table_is_never_written(tmp_path):
    kit_cell = liberty_model.read_kit_cell(resolve("tt").kit_lib, kit.full_name("inv_1"))
    lib = replace(_library(), cells=(kit_cell,))
    with pytest.raises(OlraError, match="only its own measured tables"):
        liberty_writer.write_library(lib, tmp_path / "x.lib", "test")
    assert list(tmp_path.iterdir()) == []


# ---------------------------------------------------------------- NLDM interpolation

# Made up: non-uniform, unequal indices (3 x 4), four different corners in every cell.
T = nldm.Table((0.1, 0.3, 1.0), (0.001, 0.004, 0.016, 0.05),
            ((0.020, 0.030, 0.070, 0.180),
             (0.040, 0.052, 0.095, 0.210),
             (0.110, 0.125, 0.170, 0.300)))


@pytest.mark.parametrize("x1, x2, hand", [
    (0.1, 0.001, 0.020), (0.3, 0.004, 0.052), (1.0, 0.05, 0.300),   # on grid points
    (0.15, 0.007, 0.0456875),   # off grid on both axes: t = u = 0.25 in the first cells
    (0.65, 0.033, 0.19375),     # middle of the last interval on both axes: mean of 4 corners
    (1.7, 0.0, 0.174),          # extrapolated on both axes: t = 2 on [0.3, 1.0], u = -1/3 on [0.001, 0.004]
    (0.0, 0.001, 0.010),        # below index_1: t = -0.5 on [0.1, 0.3]
    (1.0, 0.084, 0.430),        # beyond index_2: u = 2 on [0.016, 0.05]
])
def test_interpolate_against_hand_calculation(x1, x2, hand):
    assert nldm.interpolate(T, x1, x2) == pytest.approx(hand, rel=1e-12)


def test_interpolate_just_past_the_edge_is_continuous():
    assert nldm.interpolate(T, 1.0 + 1e-9, 0.05 + 1e-12) == pytest.approx(0.300, rel=1e-6)


@pytest.mark.parametrize("index_1, index_2, values, words", [
    ((0.1,), (1, 2), ((1, 2),), "index_1 has 1 point"),
    ((0.1, 0.2), (1,), ((1,), (2,)), "index_2 has 1 point"),
    ((0.1, 0.1), (1, 2), ((1, 2), (3, 4)), "index_1 not increasing"),
    ((0.1, 0.2), (2, 1), ((1, 2), (3, 4)), "index_2 not increasing"),
    ((0.1, 0.2), (1, 2), ((1, 2),), "1 rows"),
    ((0.1, 0.2), (1, 2), ((1, 2), (3, 4), (5, 6)), "3 rows"),
    ((0.1, 0.2), (1, 2), ((1, 2), (3, 4, 5)), r"\[2, 3\] points"),
])
def test_bad_table_fails(index_1, index_2, values, words):
    with pytest.raises(OlraError, match=words):
        nldm.Table(index_1, index_2, values)


def test_two_by_two_table_is_enough():
    assert nldm.interpolate(nldm.Table((0.1, 0.2), (1, 2), ((1, 2), (3, 4))), 0.15, 1.5) == pytest.approx(2.5)


# ---------------------------------------------------------------- functions

@pytest.mark.parametrize("expr, a, want", [
    ("A'", {"A": 0}, True), ("!A", {"A": 1}, False), ("A&B", {"A": 1, "B": 1}, True),
    ("A*B", {"A": 1, "B": 0}, False), ("A B", {"A": 1, "B": 0}, False), ("A|B", {"A": 0, "B": 1}, True),
    ("A+B", {"A": 0, "B": 0}, False), ("A^B", {"A": 1, "B": 1}, False), ("(A|B)&C", {"A": 1, "B": 0, "C": 0}, False),
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, True), ("!A^B", {"A": 0, "B": 1}, False), ("(A B)'", {"A": 1, "B": 1}, False),
    ("0", {}, False), ("1 & A", {"A": 1}, True),
])
def test_evaluate(expr, a, want):
    assert functions.evaluate(expr, a) is want


@pytest.mark.parametrize("expr", ["A&", "(A", "A)", "A#B", "2", "&A", "", "A ! "])
def test_garbled_function_fails(expr):
    with pytest.raises(OlraError, match="function"):
        functions.evaluate(expr, {"A": 1, "B": 1})


def test_evaluate_missing_pin_fails():
    with pytest.raises(OlraError, match="B is not given"):
        functions.evaluate("A&B", {"A": 1})


def _states(arcs):
    return [(s.side, s.sense) for s in arcs.states]


def test_arcs_inv_and_nand3():
    inv = functions.arcs_of("(!A)", "A", ["A"])
    assert (_states(inv), inv.timing_sense) == ([({}, "negative_unate")], "negative_unate")
    nand = functions.arcs_of("(!A) | (!B) | (!C)", "A", ["A", "B", "C"])
    assert (_states(nand), nand.timing_sense) == ([({"B": 1, "C": 1}, "negative_unate")], "negative_unate")


def test_arcs_mux2i_select_is_non_unate():
    arcs = functions.arcs_of("(!A0&!S) | (!A1&S)", "S", ["A0", "A1", "S"])
    assert _states(arcs) == [({"A0": 0, "A1": 1}, "negative_unate"), ({"A0": 1, "A1": 0}, "positive_unate")]
    assert arcs.timing_sense == "non_unate"
    assert functions.when_of(arcs.states[0].side) == "!A0&A1"


def test_arcs_a22oi():
    arcs = functions.arcs_of("(!A1&!B1) | (!A1&!B2) | (!A2&!B1) | (!A2&!B2)", "A1", ["A1", "A2", "B1", "B2"])
    assert [s.side for s in arcs.states] == [{"A2": 1, "B1": 0, "B2": 0}, {"A2": 1, "B1": 0, "B2": 1},
                                             {"A2": 1, "B1": 1, "B2": 0}]
    assert arcs.timing_sense == "negative_unate"


@pytest.mark.parametrize("function, pin, inputs", [
    ("(!A)", "B", ["A"]), ("(!A&C)", "A", ["A"]), ("(B)", "A", ["A", "B"])])
def test_arcs_of_bad_request_fails(function, pin, inputs):
    with pytest.raises(OlraError):
        functions.arcs_of(function, pin, inputs)


# ---------------------------------------------------------------- writer and reader

HEADER = liberty_header.header_of(liberty_syntax.read_liberty(DATA / "small_header.lib"))


def _table(base, slope_t, slope_c, index_1, index_2):
    """Made-up test table: base + slope_t * t + slope_c * c, rounded to 7 digits."""
    return nldm.Table(index_1, index_2, tuple(tuple(round(base + slope_t * t + slope_c * c, 7) for c in index_2)
                                           for t in index_1))


def _timing(pin, sense, index_1, index_2, when=""):
    return liberty_model.Timing(pin, sense, *(_table(0.01 * k, 0.5, 4.0, index_1, index_2) for k in (2, 1, 3, 2)), when=when)


def _power(pin, index_1, index_2):
    return liberty_model.InternalPower(pin, _table(0.002, 0.001, 0.3, index_1, index_2),
                           _table(-0.001, 0.001, -0.2, index_1, index_2))


def _library() -> liberty_model.Library:
    g4x3 = ((0.01, 0.05, 0.2, 0.8), (0.0005, 0.004, 0.03))          # ns, pF
    g5x5 = ((0.01, 0.03, 0.1, 0.3, 1.0), (0.0005, 0.002, 0.008, 0.03, 0.1))
    inv = liberty_model.Cell("test_inv", 3.75, (liberty_model.InputPin("A", 0.0023, 0.0024, 0.0022),),
                 (liberty_model.OutputPin("Y", "(!A)", 0.03, (_timing("A", "negative_unate", *g4x3),), (_power("A", *g4x3),)),),
                 (liberty_model.Leakage("A", 0.0123456789), liberty_model.Leakage("!A", 0.000321)), 0.00633)
    nand = liberty_model.Cell("test_nand3", 10.0, tuple(liberty_model.InputPin(p, 0.0044, 0.0045, 0.0043) for p in "ABC"),
                  (liberty_model.OutputPin("Y", "(!A) | (!B) | (!C)", 0.1,
                               tuple(_timing(p, "negative_unate", *g5x5, when="B&C" if p == "A" else "")
                                     for p in "ABC"),
                               tuple(_power(p, *g5x5) for p in "ABC")),),
                  (liberty_model.Leakage("A&B&C", 0.004), liberty_model.Leakage("!A&!B&!C", 0.0002)), 0.002)
    return liberty_model.Library("olra_test", HEADER, (inv, nand), "test data, made-up numbers")


def test_write_read_round_trip(tmp_path):
    lib = _library()
    path = liberty_writer.write_library(lib, tmp_path / "olra_test.lib", "pytest tests/test_liberty.py")
    assert liberty_model.read_library(path) == lib


def test_written_file_opens_with_generator_comment_and_one_template_per_grid(tmp_path):
    text = liberty_writer.write_library(_library(), tmp_path / "t.lib", "olra-char --corner tt").read_text()
    head = text.splitlines()[:4]
    assert head[0].startswith("/* Generated by OLRA") and "olra-char --corner tt" in head[1]
    assert "No table in this file comes from a shipped library" in head[2]
    for name in ('lu_table_template ("del_1_4_3")', 'lu_table_template ("del_1_5_5")',
                 'power_lut_template ("power_1_4_3")', 'power_lut_template ("power_1_5_5")'):
        assert text.count(name) == 1
    assert "0.0123456789" in text                                 # 10 significant digits kept


@pytest.mark.parametrize("change, words", [
    (dict(timing_sense="sideways"), "not writable"),
    (dict(related_pin="Z"), "not writable"),
    (dict(when="Z"), "names a pin that is not an input"),
    (dict(when="A&"), "function 'A&'"),
])
def test_unwritable_timing_fails_before_any_file(tmp_path, change, words):
    lib = _library()
    y = lib.cells[0].output_pins[0]
    y = replace(y, timing=(replace(y.timing[0], **change),))
    lib = replace(lib, cells=(replace(lib.cells[0], output_pins=(y,)),))
    with pytest.raises(OlraError, match=words):
        liberty_writer.write_library(lib, tmp_path / "t.lib", "test")
    assert list(tmp_path.iterdir()) == []


def test_failed_write_leaves_old_file_and_no_temporary(tmp_path, monkeypatch):
    path = liberty_writer.write_library(_library(), tmp_path / "t.lib", "first")
    before = path.read_text()
    monkeypatch.setattr("olra.core.files.os.replace", lambda *a: (_ for _ in ()).throw(OSError("disk full")))
    with pytest.raises(OlraError, match="cannot write Liberty .*t.lib: disk full"):
        liberty_writer.write_library(_library(), path, "second")
    assert path.read_text() == before and [p.name for p in tmp_path.iterdir()] == ["t.lib"]


def test_corner_header_moves_power_rails_only():
    h = liberty_header.corner_header(liberty_header.read_kit_header(resolve("tt").kit_lib), resolve("ss"))
    assert (h.nom_voltage, h.nom_temperature, h.default_operating_conditions) == (1.6, 100.0, "ss_100C_1v60")
    assert h.operating_conditions.name == "ss_100C_1v60" and h.operating_conditions.voltage == 1.6
    assert dict(h.voltage_map)["VPWR"] == 1.6 and dict(h.voltage_map)["VGND"] == 0.0
    assert liberty_header.conditions_name(resolve("ff")) == "ff_n40C_1v95"


# ---------------------------------------------------------------- the real tools

def _corner_library(tmp_path) -> Path:
    header = liberty_header.corner_header(liberty_header.read_kit_header(resolve("tt").kit_lib), resolve("tt"))
    return liberty_writer.write_library(replace(_library(), header=header), tmp_path / "olra_test.lib", "pytest")


def test_opensta_reads_without_warning(tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    lib = _corner_library(tmp_path)
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_liberty {lib}\nputs \"cells [llength [get_lib_cells olra_test/*]]\"\nexit\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", str(tcl)], capture_output=True, text=True, timeout=60)
    out = run.stdout + run.stderr
    assert run.returncode == 0 and "cells 2" in out, out
    assert "warning" not in out.lower() and "error" not in out.lower(), out


def test_yosys_reads(tmp_path):
    assert shutil.which("yosys"), "Yosys is not on PATH"
    lib = _corner_library(tmp_path)
    run = subprocess.run(["yosys", "-p", f"read_liberty -lib {lib}"], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0 and "Imported 2 cell types" in run.stdout, run.stdout + run.stderr
    assert "warning" not in run.stdout.lower(), run.stdout


def test_opensta_extrapolates_as_interpolate_does(tmp_path):
    inv = _library().cells[0]
    y = replace(inv.output_pins[0], timing=(liberty_model.Timing("A", "negative_unate", T, T, T, T),), internal_power=())
    lib = liberty_writer.write_library(replace(_library(), cells=(replace(inv, output_pins=(y,)),)), tmp_path / "t.lib", "pytest")
    (tmp_path / "top.v").write_text("module top(input a, output y); test_inv u1(.A(a), .Y(y)); endmodule\n")
    tcl = tmp_path / "dcalc.tcl"
    tcl.write_text(f"read_liberty {lib}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
                   "set_input_transition 1.7 [get_ports a]\nset_load 0.0 [get_ports y]\n"
                   "report_dcalc -from u1/A -to u1/Y -digits 6\nexit\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", str(tcl)], capture_output=True, text=True, timeout=60)
    assert "Table value = 0.174000" in run.stdout, run.stdout + run.stderr   # 1.7 ns, 0 pF: both axes extrapolated
