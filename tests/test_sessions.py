"""Tests that run ngspice: internal power (design review O4), a second simulation of one energy
and one delay, and a session's memory over 200 points (design review B4).

They characterise the kit's plain inv_1 at tt once, on its committed grid of olra/grids.toml, into a
temporary build folder.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest
from kitcheck import ngspice_value, ramp_delay

from olra.cells import characterise, tables
from olra.cells.nldm import interpolate
from olra.core import kit
from olra.core.corner import resolve
from olra.core.spice import SPICEINIT, point_block

CELL = "inv_1"


@pytest.fixture(scope="module")
def inv1(tmp_path_factory) -> tuple[dict, object]:
    build = tmp_path_factory.mktemp("build")
    path = characterise.characterise(CELL, resolve("tt"), "plain", build, build / "run" / "char")
    data = tables.load_char("plain", "tt", CELL, build)
    return data, tables.cell_group(data)


def _power(cell) -> object:
    return cell.output_pins[0].internal_power[0]


def test_fall_power_at_largest_load_is_far_below_cv2(inv1):
    """O4: the output-fall edge does not subtract the load's C x V^2. At inv_1's largest load
    (0.181 pF at 1.8 V: C x V^2 = 0.587 pJ) fall_power stays within 1 % of C x V^2 of zero.
    It is slightly negative (about -1.4 fJ): the rising input couples charge into VPWR through the
    pfet's gate overlap. Subtracting C x V^2 there would give about -0.59 pJ."""
    data, cell = inv1
    fall = _power(cell).fall_power
    load = fall.index_2[-1]
    cv2 = load * data["vdd"] ** 2                       # pJ (pF x V^2)
    assert load == pytest.approx(0.181284, rel=1e-4)
    for row in fall.values:
        assert abs(row[-1]) < 0.01 * cv2


def test_rise_power_is_supply_energy_less_cv2_and_leakage(inv1):
    """Hand calculation at one point: rise_power + C x V^2 + leakage x window equals the supply
    energy that a separate ngspice deck (written here, not the product's) integrates over the
    output-rise window. A swapped edge (-1 fJ against about 40 fJ) or a factor of 2 fails."""
    data, cell = inv1
    i, j = 3, 4
    arc = data["arcs"][0]
    point = arc["points"][0][i][j]
    slew, load = arc["index_1"][i], arc["index_2"][j]
    rise_pj = _power(cell).rise_power.values[i][j]
    vdd = data["vdd"]
    window = point["ramp"] + point["win"]
    leak_w = 0.5 * sum(vdd * e["ileak"] for e in data["leakage"])
    expected_j = rise_pj * 1e-12 + load * 1e-12 * vdd ** 2 + leak_w * window
    ramp = point["ramp"]
    deck = f"""* second simulation: inv_1 output rise energy at one point
.lib "{kit.models_lib()}" tt
.include "{kit.cell_spice()}"
.temp 25
Vdd vpwr 0 {vdd}
Vin a 0 PWL(0 {vdd} 20p {vdd} {20e-12 + ramp:.6e} 0)
X1 a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1
C1 y 0 {load}p
.control
tran {ramp / 400:.4e} {20e-12 + window + 1e-11:.6e}
meas tran q INTEG i(vdd) FROM=20p TO={20e-12 + window:.6e}
print q
quit
.endc
.end
"""
    got = ngspice_value(deck, "q")
    energy_j = -vdd * got
    assert energy_j == pytest.approx(expected_j, rel=0.02)
    assert rise_pj > 0


def test_cell_fall_against_a_second_simulation(inv1):
    """cell_fall at one point against a separate deck with a PWL ramp of slew / 0.6."""
    data, cell = inv1
    timing = cell.output_pins[0].timing[0]
    i, j = 2, 5
    slew, load = timing.cell_fall.index_1[i], timing.cell_fall.index_2[j]
    got_ns = ramp_delay("inv_1 cell_fall at one point", kit.cell_spice(),
                        "X1 a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1", "y", "FALL", load,
                        slew / 0.6, "tran 0.1p 3n") * 1e9
    table_ns = interpolate(timing.cell_fall, slew, load)
    assert table_ns == pytest.approx(got_ns, rel=0.01)


TIME = "/usr/bin/time"


def _session_peak_mb(points: int, destroy: bool, tmp: Path) -> float:
    """Peak resident size (MB) of one ngspice session of `points` transients of 10,000 steps."""
    control = []
    for k in range(points):
        block = point_block(k, {"cl": (1 + k % 7) * 1e-15}, "tran 0.1p 1n 0 0.1p",
                            ["meas tran d TRIG v(a) VAL=0.9 RISE=1 TARG v(y) VAL=0.9 FALL=1"],
                            ["d"])
        if not destroy:
            block = [line for line in block if line != "destroy all"]
        control += block
    deck = f"""* B4: session memory over {points} points
.param cl=1f
.lib "{kit.models_lib()}" tt
.include "{kit.cell_spice()}"
Vdd vpwr 0 1.8
Vin a 0 PULSE(0 1.8 10p 20p 20p 200p 1n)
X1 a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1
C1 y 0 {{cl}}
.control
{chr(10).join(control)}
quit
.endc
.end
"""
    folder = tmp / f"{points}-{destroy}"
    folder.mkdir()
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    # GNU time forks ngspice from its own small process. A child forked straight from pytest
    # would start its peak resident size at pytest's (klayout and scipy loaded: over 100 MB),
    # which hides the growth this test looks for.
    with open(folder / "out.txt", "w") as out:
        run = subprocess.run([TIME, "-f", "%M", "-o", "peak_kb.txt", "ngspice", "-b", "deck.sp"],
                             cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    assert run.returncode == 0
    assert (folder / "out.txt").read_text().count("@olra end") == points
    return int((folder / "peak_kb.txt").read_text().split()[-1]) / 1024


def test_session_memory_is_flat_over_200_points(tmp_path):
    """B4: with `destroy all` after each point (as point_block writes it) a 200-point session
    peaks less than 5 MB above a 20-point one."""
    grown = _session_peak_mb(200, True, tmp_path) - _session_peak_mb(20, True, tmp_path)
    assert grown < 5.0, grown


def test_session_memory_grows_without_destroy(tmp_path):
    """The same session without `destroy all` keeps every plot (about 0.9 MB a point here):
    40 points peak more than 5 MB above 20, so the bound above can fail."""
    grown = _session_peak_mb(40, False, tmp_path) - _session_peak_mb(20, False, tmp_path)
    assert grown > 5.0, grown


def test_leakage_against_a_second_simulation(inv1):
    """leakage_power when !A against a separate operating point: vdd x the current from VPWR."""
    data, cell = inv1
    value_nw = next(x.value for x in cell.leakage_power if x.when == "!A")
    deck = f"""* second simulation: inv_1 leakage, A low
.lib "{kit.models_lib()}" tt
.include "{kit.cell_spice()}"
.temp 25
Vdd vpwr 0 1.8
Vin a 0 0
X1 a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1
.control
op
let p = -1.8 * i(vdd)
print p
quit
.endc
.end
"""
    assert value_nw == pytest.approx(ngspice_value(deck, "p") * 1e9, rel=0.01)


def pin_charges(slew_ns: float, load_pf: float) -> dict[str, float]:
    """A second simulation of inv_1's pin A on one ramp up and down: the charge (C) into it over
    each edge's window and until it crosses 0.9 V."""
    ramp = slew_ns / 0.6
    deck = f"""* second simulation: inv_1 pin A charge, rising then falling
.lib "{kit.models_lib()}" tt
.include "{kit.cell_spice()}"
.temp 25
Vdd vpwr 0 1.8
Vin a 0 PWL(0 0 20p 0 {20 + ramp * 1e3:.6f}p 1.8 {6020 + ramp * 1e3:.6f}p 1.8 {6020 + 2 * ramp * 1e3:.6f}p 0)
X1 a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1
C1 y 0 {load_pf}p
.control
tran 0.1p 12.1n
meas tran q1 INTEG i(vin) FROM=20p TO={6020 + ramp * 1e3:.6f}p
meas tran h1 INTEG i(vin) FROM=20p TO={20 + ramp * 500:.6f}p
meas tran q2 INTEG i(vin) FROM={6020 + ramp * 1e3:.6f}p TO=12.1n
meas tran h2 INTEG i(vin) FROM={6020 + ramp * 1e3:.6f}p TO={6020 + ramp * 1500:.6f}p
print q1
print h1
print q2
print h2
quit
.endc
.end
"""
    return {name: ngspice_value(deck, name) for name in ("q1", "h1", "q2", "h2")}


def test_pin_charges_against_a_second_simulation(inv1):
    """At one grid point, the charge into A over each edge and until 0.9 V, against a deck of the
    test's own; the pin's capacitances are worked from their means over the grid."""
    data, cell = inv1
    arc = data["arcs"][0]
    i, j = len(arc["index_1"]) // 2, len(arc["index_2"]) // 3
    point = arc["points"][0][i][j]
    got = pin_charges(arc["index_1"][i], arc["index_2"][j])
    for name in ("q1", "q2", "h1", "h2"):
        assert point[name] == pytest.approx(got[name], rel=0.02), name
    # a pin takes less than its whole charge by its 50 % point on either edge
    assert 0.5 < got["h1"] / (got["q1"] / 2) < 1 and 0.5 < got["h2"] / (got["q2"] / 2) < 1
    pin = cell.input_pins[0]
    grid = [p for row in arc["points"][0] for p in row]
    assert pin.capacitance == pytest.approx(
        max(-sum(p["q1"] for p in grid), sum(p["q2"] for p in grid)) / len(grid) / 1.8 * 1e12)
    # each edge: the charge to 0.9 V over 0.9 V, plus 0.44 of what the whole swing adds to it
    whole_rise = -sum(p["q1"] for p in grid) / len(grid) / 1.8 * 1e12
    whole_fall = sum(p["q2"] for p in grid) / len(grid) / 1.8 * 1e12
    early_rise = -sum(p["h1"] for p in grid) / len(grid) / 0.9 * 1e12
    early_fall = sum(p["h2"] for p in grid) / len(grid) / 0.9 * 1e12
    assert pin.rise_capacitance == pytest.approx(early_rise + 0.44 * (whole_rise - early_rise))
    assert pin.fall_capacitance == pytest.approx(early_fall + 0.44 * (whole_fall - early_fall))
