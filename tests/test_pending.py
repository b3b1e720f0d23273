"""signoff/pending: every row has a key and a reason, and no accuracy gate of architecture
section 5 stands there (a gate comes with its part; a miss fails CI or leaves the part out)."""
from pathlib import Path

import pytest

from olra.cells import grids
from olra.core import kit

PENDING = Path(__file__).parent.parent / "signoff" / "pending"
# Gate rows of architecture section 5 and the signoff checks that gate delays, slews and medians.
GATES = ("layer_r_", "layer_c_", "wires_pi3_", "slew_pi3_", "wires_pi1_", "wires_elmore_",
         "slew_pi1_", "slew_elmore_", "intrinsic_self", "intrinsic_kit", "path_met2")
GATE_CHECKS = ("arcs", "reference", "spec", "goals", "rebuilt", "lock")


def rows(text: str) -> list[tuple[str, str]]:
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise ValueError(f"signoff/pending line {n}: a row is a key and its reason: {line!r}")
        out.append((parts[0], parts[1]))
    return out


def gate_rows(text: str) -> list[str]:
    bad = []
    for key, _ in rows(text):
        fields = key.split(":")
        if any(g in key for g in GATES):
            bad.append(key)
        elif len(fields) >= 2 and not key.startswith("olra:") and fields[1] in GATE_CHECKS:
            bad.append(key)
    return bad


def test_every_row_has_a_reason():
    assert rows(PENDING.read_text())


def test_no_accuracy_gate_stands_on_the_list():
    assert gate_rows(PENDING.read_text()) == []


def test_a_gate_row_is_caught():
    assert gate_rows("cells-rc:reference:tt  a median past 10 %\n") == ["cells-rc:reference:tt"]
    assert gate_rows("wires:spec:wires_pi1_li1  -8 %\n") == ["wires:spec:wires_pi1_li1"]
    assert gate_rows("olra:slew_elmore_met2  +9 %\n") == ["olra:slew_elmore_met2"]
    assert gate_rows("olra:intrinsic_kit  not built\n") == ["olra:intrinsic_kit"]


def test_a_left_out_cell_is_not_a_gate_row():
    assert gate_rows("cells-rc:liberty:sky130_fd_sc_hd__nand3_2/tt/present  11 %\n") == []


def test_a_row_without_reason_fails():
    with pytest.raises(ValueError, match="key and its reason"):
        rows("olra:routes\n")


# ---------------------------------------------------------------- arcs left out by refinement

# CI's configuration of each variant; a cell with an arc left out leaves the Liberty whole and
# stands under its cell's row, quoting the arc's worst midpoint
CONFIG = {"rc": "cells-rc", "c": "cells-c", "plain": "plain"}


def arc_key(entry) -> str:
    return f"{CONFIG[entry.variant]}:liberty:{kit.full_name(entry.cell)}/{entry.corner}/present"


def arc_figure(entry) -> str:
    after = entry.figures["after"]
    return f"{entry.related_pin}->{entry.output} {after['kind']} {after['error_pct']:+.2f} %"


def arc_row_problems(text: str, entries) -> list[str]:
    """A cell with an arc whose committed grid misses stands here under its cell's row, which
    quotes the arc's worst midpoint; no row is keyed by an arc."""
    listed = dict(rows(text))
    problems = []
    for e in entries:
        key = arc_key(e)
        if not e.holds and key not in listed:
            problems.append(f"{key}: {arc_figure(e)} misses and the cell is not listed")
        elif not e.holds and arc_figure(e) not in listed[key]:
            problems.append(f"{key} does not quote {arc_figure(e)}")
    problems += [f"{k}: an arc left out stands under its cell's row" for k in listed
                 if k.startswith("olra:arcs:")]
    return problems


def test_every_arc_left_out_stands_on_the_list_with_its_figure():
    assert arc_row_problems(PENDING.read_text(), grids.read()) == []


def made_entry(holds, error_pct=6.21):
    after = {"kind": "cell_fall", "slew_ns": 1.0, "load_pf": 0.001, "table_ps": 1.0,
             "ngspice_ps": 1.0, "error_pct": error_pct}
    inputs = {"netlist": "x"}
    return grids.Entry("c", "tt", "nand3_2", "A", "Y", (0.01, 1.5), (0.0005, 0.3), holds,
                       grids.digest(inputs), inputs, {"after": after})


def test_arc_rows_catch_a_missing_a_stale_and_a_wrong_row():
    miss = made_entry(False)
    key = "cells-c:liberty:sky130_fd_sc_hd__nand3_2/tt/present"
    assert arc_row_problems("", [miss]) == [
        f"{key}: A->Y cell_fall +6.21 % misses and the cell is not listed"]
    good = f"{key}  left out whole: its A->Y cell_fall +6.21 % at a midpoint (olra refine)\n"
    assert arc_row_problems(good, [miss]) == []
    assert arc_row_problems(good, [made_entry(False, 7.5)]) == [
        f"{key} does not quote A->Y cell_fall +7.50 %"]
    assert arc_row_problems(good, [made_entry(True)]) == []
    assert arc_row_problems("olra:arcs:c/tt/nand3_2/A->Y  x\n", [made_entry(True)]) == [
        "olra:arcs:c/tt/nand3_2/A->Y: an arc left out stands under its cell's row"]