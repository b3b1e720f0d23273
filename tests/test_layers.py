"""Per-layer fit and figures on made-up route values, the layer bench, and the fault patches.

The kit's own techlef, Magic tech and setRC values are read; the route R and C are made up
from them so that each expected figure is a hand calculation.
"""
from __future__ import annotations

import json
import shutil
import subprocess
from pathlib import Path

import pytest
from kitcheck import needs

from olra import bench
from olra.core import kit
from olra.core.errors import OlraError
from olra.wires import layers, routes

ROOT = Path(__file__).parent.parent
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))


needs_kit = needs(kit.techlef, kit.magic_tech, kit.setrc_file,
                  reason="kit or $FLOW_HOME not found")


# ---------------------------------------------------------------- arithmetic

def test_fit_line_exact():
    slope, intercept = layers.fit_line([20, 50, 1000], [3 + 2 * 20, 3 + 2 * 50, 3 + 2 * 1000], "t")
    assert (slope, intercept) == (pytest.approx(2.0), pytest.approx(3.0))


@pytest.mark.parametrize("xs, ys, what", [([100], [5.0], "at least two lengths"),
                                          ([100, 100], [5.0, 6.0], "at least two lengths"),
                                          ([100, 200], [5.0], "2 lengths and 1 values")])
def test_fit_line_bad_input(xs, ys, what):
    with pytest.raises(OlraError, match=what):
        layers.fit_line(xs, ys, "t")


def test_worst_in_both_orders_and_by_magnitude():
    assert layers.worst({"fit": 1.0, "x_2000um": -4.0}) == ("x_2000um", -4.0)
    assert layers.worst({"x_2000um": -4.0, "fit": 1.0}) == ("x_2000um", -4.0)
    assert layers.worst({"fit": 4.0, "x_2000um": -1.0}) == ("fit", 4.0)
    assert layers.worst({"x_2000um": -1.0, "fit": 4.0}) == ("fit", 4.0)
    with pytest.raises(OlraError):
        layers.worst({})


def test_error_pct():
    assert layers.error_pct(105.0, 100.0) == pytest.approx(5.0)
    assert layers.error_pct(95.0, 100.0) == pytest.approx(-5.0)
    with pytest.raises(OlraError):
        layers.error_pct(1.0, 0.0)


# ---------------------------------------------------------------- one layer, made-up routes

def _measured(layer: str, r_scale=None, c_scale=None) -> list[layers.Measured]:
    """Routes of one layer at exactly the kit's r and c, with the long ones scaled as given."""
    tlef = kit.techlef_layer(layer)
    out = []
    for length, which in [(n, "A") for n in routes.SET_A] + [(n, "B") for n in routes.SET_B] \
            + [(n, "L") for n in routes.limit_lengths(layer)]:
        route = routes.Route(layer, length, tlef.width, which)
        r = tlef.r_per_um * length * (r_scale or {}).get(length, 1.0)
        c = tlef.c_per_um * length * (c_scale or {}).get(length, 1.0)
        out.append(layers.Measured(route, r, c))
    return out


@needs_kit
def test_layer_at_kit_values_has_zero_error():
    measured = _measured("met3")
    row = layers.layer_row(layers.fit_layer("met3", measured), measured)
    assert row["layer_r_pct"] == pytest.approx(0, abs=1e-9)
    assert row["layer_c_pct"] == pytest.approx(0, abs=1e-9)
    assert row["r_fit_ohm_per_um"] == pytest.approx(0.047 / 0.3)
    assert row["c_fit_ff_per_um"] == pytest.approx((12.3729e-6 * 0.3 + 2 * 40.989e-6) * 1e3)
    assert row["r_intercept_ohm"] == pytest.approx(0, abs=1e-9)


@needs_kit
@pytest.mark.parametrize("scale, pct", [(1.0501, 5.01), (0.9501, 4.99), (0.9499, 5.01)])
def test_a_long_route_off_the_kit_sets_the_figure(scale, pct):
    # a check-set route (no fit reads it) 5.01 % or 4.99 % off: the figure follows it exactly
    measured = _measured("met2", r_scale={7000: scale}, c_scale={3000: scale})
    row = layers.layer_row(layers.fit_layer("met2", measured), measured)
    assert row["layer_r_pct"] == pytest.approx(pct, abs=1e-9)
    assert row["layer_r_worst"] == "met2_7000um"
    assert row["layer_c_pct"] == pytest.approx(pct, abs=1e-9)
    assert row["layer_c_worst"] == "met2_3000um"
    assert row["r_fit_error_pct"] == pytest.approx(0, abs=1e-9)


@needs_kit
def test_fit_reads_set_a_only():
    measured = _measured("li1", r_scale={30: 3.0, 150: 3.0, 700: 3.0})
    fit = layers.fit_layer("li1", measured)
    assert fit.r_slope == pytest.approx(12.8 / 0.17)


@needs_kit
def test_layer_with_no_long_route_fails():
    measured = [m for m in _measured("met4") if m.route.length_um < 2000]
    with pytest.raises(OlraError, match="no route of 2000 um"):
        layers.layer_row(layers.fit_layer("met4", measured), measured)


@needs_kit
def test_empirical_formula_uses_magic_heights():
    measured = _measured("met2")
    row = layers.layer_row(layers.fit_layer("met2", measured), measured)
    # w 0.14, t 0.36, h 2.0061 um (sky130A.tech height allm2), k 3.9, eps0 8.85e-3 fF/um
    w, t, h = 0.14, 0.36, 2.0061
    hand = 3.9 * 8.85e-3 * (w / h + 0.77 + 1.06 * (w / h) ** 0.25 + 1.06 * (t / h) ** 0.5)
    assert row["c_empirical_ff_per_um"] == pytest.approx(hand, rel=1e-9)


# ---------------------------------------------------------------- report, bench

def _build(tmp_path: Path, r_scale=None) -> Path:
    build = tmp_path / "build"
    for layer in kit.LAYERS:
        for m in _measured(layer, r_scale=r_scale):
            path = build / "extract" / "routes" / f"{m.route.name}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps({"route": m.route.name, "length_um": m.route.length_um,
                                        "r_ohm": m.r_ohm, "c_ff": m.c_ff}))
    return build


@needs_kit
def test_report_and_bench(tmp_path, monkeypatch):
    build = _build(tmp_path, r_scale={5000: 1.02})
    path = layers.write_layers(build, ROOT / routes.CASES)
    assert path == build / "report" / "layers.csv"
    assert "generated by olra layers" in path.read_text().splitlines()[0]
    lines = bench.layers(build)
    assert len(lines) == 12
    figures = {ln.split(" = ")[0]: float(ln.split(" = ")[1]) for ln in lines}
    assert figures["layer_r_met2"] > 0.5          # the 5000 um route 2 % high moves the fit
    assert figures["layer_c_met5"] == pytest.approx(0, abs=1e-3)
    assert (build / "report" / "routes.csv").is_file()


@needs_kit
def test_limit_routes_stay_out_of_the_layer_figures(tmp_path):
    """Set L routes (the wire check's greatest lengths) are reported, never judged or fitted."""
    layer, long_l = next((layer, lengths) for layer in kit.LAYERS
                         if (lengths := [n for n in routes.limit_lengths(layer)
                                         if n >= layers.LONG_UM]))
    build = _build(tmp_path, r_scale={n: 1.5 for n in long_l})
    layers.write_layers(build, ROOT / routes.CASES)
    figures = {ln.split(" = ")[0]: float(ln.split(" = ")[1]) for ln in bench.layers(build)}
    assert figures[f"layer_r_{layer}"] == pytest.approx(0, abs=1e-3)
    assert f"{layer}_{long_l[0]}um" in (build / "report" / "routes.csv").read_text()


def test_bench_on_missing_report_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "BUILD", tmp_path)
    monkeypatch.setitem(bench.BENCHES, "layers", lambda: bench.layers(tmp_path))
    assert bench.main(["layers"]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert bench.main(["nothing"]) == 2


def _set(text: str, layer: str, key: str, value: str) -> str:
    lines = text.splitlines()
    header = lines[1].split(",")
    for number, line in enumerate(lines[2:], 2):
        cells = line.split(",")
        if cells[0] == layer:
            cells[header.index(key)] = value
            lines[number] = ",".join(cells)
    return "\n".join(lines) + "\n"


@needs_kit
@pytest.mark.parametrize("layer, key, value, what", [
    ("met5", "layer", "nokit", "layers"),
    ("met1", "layer_c_pct", "x", "met1: no number in 'layer_c_pct'"),
    ("met1", "layer_r_pct", "", "met1: no number in 'layer_r_pct'"),
    ("met3", "layer_r_pct", "nan", "met3: 'layer_r_pct' is nan"),
])
def test_garbled_report_fails(tmp_path, layer, key, value, what):
    build = _build(tmp_path)
    path = layers.write_layers(build, ROOT / routes.CASES)
    path.write_text(_set(path.read_text(), layer, key, value))
    with pytest.raises(OlraError, match=what):
        layers.read_layers(build)


@needs_kit
def test_missing_route_result_fails(tmp_path):
    build = _build(tmp_path)
    (build / "extract" / "routes" / "met1_3000um.json").unlink()
    with pytest.raises(OlraError, match="route met1_3000um: no extraction"):
        layers.write_layers(build, ROOT / routes.CASES)


# ---------------------------------------------------------------- planted faults

def test_four_or_more_faults_are_written():
    names = {p.stem for p in FAULTS}
    assert {"drop_wire_r", "swap_m1_m4_r", "c_x1000"} <= names


@pytest.mark.parametrize("patch", FAULTS, ids=lambda p: p.stem)
def test_fault_says_so_and_applies_to_a_copy(patch, tmp_path):
    assert "deliberate test bug" in "".join(patch.read_text().splitlines(True)[:3]).lower()
    if shutil.which("patch") is None:
        pytest.fail("the patch tool is missing")
    shutil.copytree(ROOT / "olra", tmp_path / "olra")
    run = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


def test_faults_are_named_in_wires_toml():
    text = (ROOT / "signoff" / "wires.toml").read_text()
    for patch in FAULTS:
        assert f'patch = "tests/faults/{patch.name}"' in text
