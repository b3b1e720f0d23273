"""signoff/pending: every row has a key and a reason, and no accuracy gate of architecture
section 5 stands there (a gate comes with its part; a miss fails CI or leaves the part out)."""
from pathlib import Path

import pytest

PENDING = Path(__file__).parent.parent / "signoff" / "pending"
# Gate rows of architecture section 5 and the signoff checks that gate delays, slews and medians.
GATES = ("layer_r_", "layer_c_", "wires_pi3_", "slew_pi3_", "wires_pi1_", "wires_elmore_",
         "intrinsic_self", "intrinsic_kit", "path_met2")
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
    assert gate_rows("olra:intrinsic_kit  not built\n") == ["olra:intrinsic_kit"]


def test_a_left_out_cell_is_not_a_gate_row():
    assert gate_rows("cells-rc:liberty:sky130_fd_sc_hd__nand3_2/tt/present  11 %\n") == []


def test_a_row_without_reason_fails():
    with pytest.raises(ValueError, match="key and its reason"):
        rows("olra:routes\n")
