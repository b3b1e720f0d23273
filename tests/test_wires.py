"""Wire check: figures, worst picks, the rising-delay and step-delay invariants, and the step
measure against a hand calculation (ngspice)."""
import math
import random
import shutil

import pytest

from olra.core.corner import resolve
from olra.core.errors import OlraError
from olra.wires import check, rctree, scope, stage, step, study


def row(model="pi1", layer="met2", length=700, driver="inv_1", edge="rise", delay=0.0,
        slew=0.0, ref=100.0, set_="B"):
    return {"driver": driver, "layer": layer, "length_um": length, "set": set_, "model": model,
            "edge": edge, "ref_delay_ps": ref, "model_delay_ps": ref * (1 + delay / 100),
            "delay_error_pct": delay, "ref_slew_ps": ref, "model_slew_ps": ref,
            "slew_error_pct": slew, "corner": "tt"}


def figure(found, name):
    return [f for f in found if f["figure"] == name][0]


@pytest.mark.parametrize("first, second", [(-4.0, 3.0), (3.0, -4.0)])
def test_worst_takes_the_larger_magnitude_in_either_order(first, second):
    rows = [row(delay=first, length=150), row(delay=second, length=700)]
    assert check.worst(rows, "delay_error_pct")["delay_error_pct"] == -4.0


def test_figures_judge_only_up_to_the_greatest_length():
    pair = scope.Pair("pi1", "met2", 3300.0)
    rows = [row(delay=1.0, length=700), row(delay=-4.9, length=3300, set_="L"),
            row(delay=-6.0, length=3630, set_="L"), row(delay=-9.0, length=7000)]
    found = check.figures(rows, [pair])
    assert figure(found, "wires_pi1_met2")["value"] == pytest.approx(4.9)
    assert figure(found, "wires_pi1_met2")["length_um"] == 3300
    assert figure(found, "past_pi1_met2")["value"] == pytest.approx(6.0)
    assert figure(found, "past_pi1_met2")["judged"] == "no"


def test_pi3_has_delay_and_slew_figures():
    pair = scope.Pair("pi3", "li1", None)
    rows = [row("pi3", "li1", 30, delay=0.2, slew=2.9), row("pi3", "li1", 7000, delay=-0.3,
                                                             slew=1.0)]
    found = check.figures(rows, [pair])
    assert figure(found, "wires_pi3_li1")["value"] == pytest.approx(0.3)
    assert figure(found, "slew_pi3_li1")["value"] == pytest.approx(2.9)


def test_pi1_slew_is_judged_up_to_the_greatest_length_and_reported_past_it():
    pair = scope.Pair("pi1", "li1", 150.0)
    rows = [row("pi1", "li1", 30, delay=0.5, slew=-1.0), row("pi1", "li1", 150, delay=-2.0,
                                                             slew=4.8, set_="L"),
            row("pi1", "li1", 165, delay=-2.2, slew=5.6, set_="L"),
            row("pi1", "li1", 700, delay=-4.0, slew=19.0)]
    found = check.figures(rows, [pair])
    assert figure(found, "slew_pi1_li1")["value"] == pytest.approx(4.8)
    assert figure(found, "slew_pi1_li1")["judged"] == "yes"
    assert figure(found, "past_slew_pi1_li1")["signed"] == pytest.approx(5.6)
    assert figure(found, "past_slew_pi1_li1")["judged"] == "no"
    assert figure(found, "past_pi1_li1")["signed"] == pytest.approx(-2.2)


def test_no_run_at_the_greatest_length_fails():
    with pytest.raises(OlraError, match="no run at its greatest length 3300 um"):
        check.figures([row(length=700)], [scope.Pair("pi1", "met2", 3300.0)])


def test_no_run_past_the_greatest_length_fails():
    with pytest.raises(OlraError, match="no run at 3630 um"):
        check.figures([row(length=3300, set_="L")], [scope.Pair("pi1", "met2", 3300.0)])


def test_no_rows_for_a_pair_fails():
    with pytest.raises(OlraError, match="no row"):
        check.figures([row(model="pi3")], [scope.Pair("pi3", "li1", None)])


def series(delays, model_delays=None):
    lengths = [30, 150, 700]
    model_delays = model_delays or [d * 1.01 for d in delays]
    return [dict(row(length=l, ref=d), model_delay_ps=m)
            for l, d, m in zip(lengths, delays, model_delays)]


def test_rising_series_passes():
    check.check_rising(series([10.0, 20.0, 30.0]))


@pytest.mark.parametrize("delays", [[10.0, 20.0, 19.0], [20.0, 10.0, 30.0], [10.0, 10.0, 30.0]])
def test_reference_delay_not_rising_fails(delays):
    with pytest.raises(OlraError, match="does not rise with length"):
        check.check_rising(series(delays, [1.0, 2.0, 3.0]))


def test_model_delay_not_rising_fails():
    with pytest.raises(OlraError, match="pi1"):
        check.check_rising(series([10.0, 20.0, 30.0], [10.0, 30.0, 20.0]))


def test_no_series_fails():
    with pytest.raises(OlraError, match="no delay series"):
        check.check_rising([row(set_="L")])


def test_step_ratio_just_past_the_resolution_fails():
    step.check_step_rows([{"tree": "t", "node": "n", "t50_over_elmore": 1.001}])
    with pytest.raises(OlraError, match="exceeds the Elmore delay"):
        step.check_step_rows([{"tree": "t", "node": "n", "t50_over_elmore": 1.0011}])
    with pytest.raises(OlraError):
        step.check_step_rows([{"tree": "t", "node": "n", "t50_over_elmore": math.nan}])


@pytest.mark.parametrize("model, reference", [(1.0, 0.0), (1.0, -1.0), (math.nan, 1.0)])
def test_error_without_a_reference_fails(model, reference):
    with pytest.raises(OlraError):
        check.error_pct(model, reference)


def test_greatest_lengths_stop_at_the_first_miss():
    rows = [row(length=l, delay=d, layer="li1") for l, d in
            [(10, 1.0), (20, -4.9), (40, -5.1), (80, -4.0)]]
    rows += [row(model="elmore", layer="li1", length=10, delay=6.0)]
    found = study.greatest_lengths(rows, refused=())
    assert found[("pi1", "li1")]["greatest_um"] == 20
    assert found[("pi1", "li1")]["miss_um"] == 40
    assert found[("pi1", "li1")]["miss"] == "delay"
    assert found[("elmore", "li1")]["greatest_um"] == 0.0


def test_a_slew_miss_stops_the_greatest_length_where_delay_holds():
    rows = [row(length=l, delay=d, slew=s, layer="met1") for l, d, s in
            [(10, 1.0, 2.0), (20, 2.0, 4.99), (40, 2.5, 5.01), (80, 3.0, 3.0)]]
    rows += [row(model="elmore", layer="met1", length=10)]
    found = study.greatest_lengths(rows, refused=())
    assert found[("pi1", "met1")]["greatest_um"] == 20
    assert found[("pi1", "met1")]["miss"] == "slew"
    assert found[("pi1", "met1")]["miss_pct"] == pytest.approx(5.01)
    delay_only = study.greatest_lengths(rows, keys=("delay_error_pct",), refused=())
    assert delay_only[("pi1", "met1")]["greatest_um"] == 80


@pytest.mark.parametrize("first, second", [("delay", "slew"), ("slew", "delay")])
def test_delay_and_slew_misses_at_neighbouring_lengths_in_either_order(first, second):
    misses = {first: 40, second: 80}
    rows = []
    for length in (10, 20, 40, 80, 160):
        delay = -6.0 if length >= misses["delay"] else -1.0
        slew = 7.0 if length >= misses["slew"] else 1.0
        rows.append(row(length=length, delay=delay, slew=slew, layer="met2"))
    rows += [row(model="elmore", layer="met2", length=10)]
    found = study.greatest_lengths(rows, refused=())[("pi1", "met2")]
    assert found["greatest_um"] == 20
    assert found["miss_um"] == 40
    assert found["miss"] == first


def test_a_fit_length_is_never_the_greatest_length():
    rows = [row(length=l, delay=d, layer="li1") for l, d in
            [(10, 1.0), (14, 2.0), (20, 3.0), (28, 5.5)]]
    rows += [row(model="elmore", layer="li1", length=l, delay=1.0) for l in (10, 14, 20, 28)]
    found = study.greatest_lengths(rows, refused=(20, 50))
    assert found[("pi1", "li1")]["greatest_um"] == 14
    assert found[("pi1", "li1")]["miss_um"] == 28
    assert found[("elmore", "li1")]["greatest_um"] == 28


def test_greatest_lengths_without_a_model_row_fail():
    with pytest.raises(OlraError, match="no study row of elmore on li1"):
        study.greatest_lengths([row(layer="li1")])


def test_strength_from_the_name():
    assert stage.strength("buf_8") == 8 and stage.strength("inv_1") == 1


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")


def test_step_delay_of_one_rc_is_ln2_elmore(tmp_path):
    """Hand calculation: a single RC stage has t50 = ln 2 x RC."""
    need_ngspice()
    one = rctree.RCTree("d", [("d", "x", 1e3)], {"x": 1e-12}, "one rc")
    line = rctree.uniform(1e3, 1e-12, name="line")
    got = step.step_ratios([(one, "x"), (line, rctree.chain_load(line))], tmp_path)
    assert got[0] == pytest.approx(math.log(2), rel=2e-3)
    # the distributed line: 0.38 RC over 0.5 RC
    assert got[1] == pytest.approx(0.7555, abs=0.005)


def test_random_trees_stay_within_elmore(tmp_path):
    need_ngspice()
    rng = random.Random(7)
    trees = [step.random_tree(rng, rng.randrange(4, 25), f"r{k}") for k in range(6)]
    ratios = step.step_ratios([(t, leaf) for t in trees for leaf in step.leaves(t)], tmp_path)
    assert len(ratios) > len(trees)
    assert all(0 < r <= 1 + step.STEP_RESOLUTION for r in ratios)


def write_figures(build, rows):
    path = build / "report" / check.FIGURES
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["# test", "figure,value,signed,driver,length_um,edge,judged"]
    lines += [f"{name},{value},{value},buf_8,700,rise,{judged}" for name, value, judged in rows]
    path.write_text("\n".join(lines) + "\n")


def scope_rows(value="1.0"):
    rows = []
    for pair in scope.pairs():
        rows.append((f"wires_{pair.model}_{pair.layer}", value, "yes"))
        rows.append((f"slew_{pair.model}_{pair.layer}", value, "yes"))
    return rows


def test_bench_prints_every_scope_figure(tmp_path, monkeypatch):
    from olra import bench
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    write_figures(tmp_path, scope_rows())
    lines = bench.wire_models(tmp_path)
    assert len(lines) == len(scope_rows())
    assert "slew_pi3_met2 = 1.0000" in lines


def test_bench_missing_figure_or_report_fails(tmp_path, monkeypatch):
    from olra import bench
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(OlraError, match="run olra wires"):
        bench.wire_models(tmp_path)
    write_figures(tmp_path, scope_rows()[1:])
    with pytest.raises(OlraError, match="no judged figure"):
        bench.wire_models(tmp_path)


def test_bench_garbled_figure_fails(tmp_path, monkeypatch):
    from olra import bench
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    write_figures(tmp_path, scope_rows("nan"))
    with pytest.raises(OlraError, match="is nan"):
        bench.wire_models(tmp_path)
    write_figures(tmp_path, scope_rows("x"))
    with pytest.raises(OlraError, match="no number"):
        bench.wire_models(tmp_path)


def test_bench_at_another_corner_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setattr(check, "corner_of_report", lambda build: "tt")
    with pytest.raises(OlraError, match="SIGNOFF_CORNER is ss; the wire check ran at tt"):
        check.signoff_corner(tmp_path)


def test_missing_driver_netlist_fails(tmp_path):
    with pytest.raises(OlraError, match="olra extract --cell buf_8 --variant rc"):
        stage.netlist("buf_8", tmp_path)


def test_stage_with_no_point_fails(tmp_path):
    with pytest.raises(OlraError, match="no point"):
        stage.run_stage("inv_1", "met2", resolve("tt"), [], tmp_path, tmp_path / "run")


def job_record(driver, layer):
    figures = {"delay_rise": 1e-10, "slew_rise": 1e-10, "delay_fall": 1e-10, "slew_fall": 1e-10}
    point = {"length_um": 700, "set": "B", "net": f"{layer}_700um", "tstop": 1e-9, "tmax": 1e-12,
             "stages": {s: dict(figures) for s in stage.STAGES}}
    return {"driver": driver, "layer": layer, "corner": "tt", "variant": "rc",
            "input_slew_s": stage.INPUT_SLEW, "points": [point]}


def test_rows_of_the_layers_given_only_and_a_missing_session_fails(tmp_path):
    import json
    for driver in stage.DRIVERS:
        for layer in ("met1", "met2"):
            path = check._job_file(tmp_path, "wires", driver, layer)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(job_record(driver, layer)))
    rows = check.error_rows(tmp_path, layers=("met1", "met2"))
    assert {r["layer"] for r in rows} == {"met1", "met2"}
    with pytest.raises(OlraError, match=r"inv_1/li1.json.*run olra wires"):
        check.error_rows(tmp_path)


def test_bench_prints_the_layers_the_report_holds_and_fails_on_a_gap_in_one(tmp_path,
                                                                          monkeypatch):
    from olra import bench
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    met2 = [r for r in scope_rows() if r[0].endswith("_met2")]
    write_figures(tmp_path, met2)
    lines = bench.wire_models(tmp_path)
    assert len(lines) == len(met2) and all("_met2 = " in line for line in lines)
    write_figures(tmp_path, met2[1:])
    with pytest.raises(OlraError, match=f"no judged figure {met2[0][0]}"):
        bench.wire_models(tmp_path)


def test_a_failed_wire_run_leaves_no_figures(tmp_path, monkeypatch):
    import argparse
    from olra import cli
    write_figures(tmp_path, scope_rows())
    (tmp_path / "report" / check.REPORT).write_text("# an older report\n")

    def broken(build, cases=None):
        raise OlraError("step-delay invariant broken")
    monkeypatch.setattr(check, "jobs", lambda *a, **k: [])
    monkeypatch.setattr(step, "step_check", broken)
    args = argparse.Namespace(build=tmp_path, corner=["tt"], study=False, layer=None)
    with pytest.raises(OlraError, match="step-delay invariant broken"):
        cli.cmd_wires(args)
    assert not (tmp_path / "report" / check.FIGURES).exists()
    assert not (tmp_path / "report" / check.REPORT).exists()


def test_a_fault_rebuilding_one_layer_fails_a_row_of_that_layer():
    import re
    import tomllib
    from pathlib import Path
    config = tomllib.loads((Path(__file__).parents[1] / "signoff" / "wires.toml").read_text())
    narrowed = [f for f in config["fault"] if "--layer" in f["build"]]
    assert narrowed
    for fault in narrowed:
        layers = re.findall(r"--layer (\w+)", fault["build"])
        assert len(layers) == 1 and fault["fails"].endswith(f"_{layers[0]}"), fault["name"]
