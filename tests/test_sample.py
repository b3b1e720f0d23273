"""olra.sample: CI's committed sample, its 2-core projection, and garbled copies."""
import re
import tomllib
from pathlib import Path

import pytest

from olra import sample
from olra.core import kit
from olra.core.errors import OlraError

ROOT = Path(__file__).parent.parent


def session(name, cell="inv_1", variant="rc", transients=1000, cpu=1.2, set_name="ci", extra=""):
    return (f'[[part]]\nname = "{name}"\nset = "{set_name}"\nkind = "session"\n'
            f'cell = "{cell}"\nvariant = "{variant}"\ncorner = "tt"\n'
            f'transients = {transients}\ncpu_s_per_transient = {cpu}\nrun = "CI-9"\n{extra}\n')


def chain(name, cell="inv_1", variant="rc", layers='["met2"]', transients=100, cpu=2.0,
          set_name="ci", extra=""):
    return (f'[[part]]\nname = "{name}"\nset = "{set_name}"\nkind = "chain"\n'
            f'cell = "{cell}"\nvariant = "{variant}"\ncorner = "tt"\nlayers = {layers}\n'
            f'transients = {transients}\ncpu_s_per_transient = {cpu}\nrun = "CI-9"\n{extra}\n')


def fixed(name, wall_s, set_name="ci", extra=""):
    return (f'[[part]]\nname = "{name}"\nset = "{set_name}"\nkind = "fixed"\n'
            f'wall_s = {wall_s}\nrun = "CI-9"\n{extra}\n')


def listed(tmp_path, *parts, top="cores = 2\nbudget_min = 45\n"):
    path = tmp_path / "sample.toml"
    path.write_text(top + "\n" + "".join(parts))
    return path


# projection on made-up lists

@pytest.mark.parametrize("wall_s, fits", [(2099, True), (2101, False)])
@pytest.mark.parametrize("reverse", [False, True])
def test_projection_just_under_and_just_past_the_budget(tmp_path, wall_s, fits, reverse):
    # two sessions of 500 transients of 1.2 s on 2 cores are 600 s, so 2100 s of fixed parts
    # meet 45 min
    parts = [session("char-rc-tt-inv_1", transients=500),
             session("char-c-tt-inv_1", variant="c", transients=500), fixed("pytest", wall_s)]
    path = listed(tmp_path, *(reversed(parts) if reverse else parts))
    minutes = sample.project_minutes(sample.parts(path), 2)
    assert minutes == pytest.approx((600 + wall_s) / 60)
    if fits:
        assert sample.check(path) == pytest.approx(minutes)
    else:
        with pytest.raises(OlraError, match=r"projects 45\.02 min on 2 cores, past the budget"):
            sample.check(path)


@pytest.mark.parametrize("overrun_s, fits", [(119, True), (121, False)])
def test_projection_with_each_steps_overrun_just_under_and_just_past(tmp_path, overrun_s, fits):
    # 600 s of sessions, 1980 s of fixed parts and a characterisation overrun: 2700 s is 45 min
    parts = [session("char-rc-tt-inv_1", transients=500),
             session("char-c-tt-inv_1", variant="c", transients=500), fixed("pytest", 1980),
             f'[[part]]\nname = "overrun-session"\nset = "ci"\nkind = "overrun"\n'
             f'step = "session"\nwall_s = {overrun_s}\nrun = "CI-18"\n\n']
    path = listed(tmp_path, *parts)
    assert sample.project_minutes(sample.parts(path), 2) == pytest.approx((2580 + overrun_s) / 60)
    if fits:
        sample.check(path)
    else:
        with pytest.raises(OlraError, match="past the budget"):
            sample.check(path)


def test_an_overrun_of_no_session_step_fails(tmp_path):
    text = ('[[part]]\nname = "overrun-x"\nset = "ci"\nkind = "overrun"\nstep = "pytest"\n'
            'wall_s = 10\nrun = "CI-18"\n')
    with pytest.raises(OlraError, match="step 'pytest' is not one of session, chain"):
        sample.parts(listed(tmp_path, text))


@pytest.mark.parametrize("reverse", [False, True])
def test_release_parts_are_not_projected(tmp_path, reverse):
    parts = [session("char-rc-tt-inv_1", transients=100, cpu=0.6),
             session("char-c-tt-inv_1", variant="c", transients=100, cpu=0.6),
             session("char-rc-tt-a22oi_1", cell="a22oi_1", transients=10000, cpu=3,
                     set_name="release", extra='reason = "18 CPU-minutes on its own"'),
             fixed("signoff-wires", 30)]
    path = listed(tmp_path, *(reversed(parts) if reverse else parts))
    assert sample.check(path) == pytest.approx((2 * 100 * 0.6 / 2 + 30) / 60)


def test_projection_on_no_cores_fails(tmp_path):
    with pytest.raises(OlraError, match="0 cores"):
        sample.project_minutes(sample.parts(listed(tmp_path, session("a"))), 0)


# the cells of each set

def test_cells_of_each_set(tmp_path):
    path = listed(tmp_path, session("char-rc-tt-nand3_2", cell="nand3_2"),
                  session("char-rc-tt-a22oi_1", cell="a22oi_1", set_name="release",
                          extra='reason = "too slow for CI"'),
                  session("char-c-tt-inv_1", variant="c"), fixed("pytest", 283))
    assert sample.cells("ci", path) == ("inv_1", "nand3_2")
    assert sample.cells("release", path) == ("inv_1", "nand3_2", "a22oi_1")


def test_a_set_with_no_session_fails(tmp_path):
    path = listed(tmp_path, session("char-rc-tt-a22oi_1", cell="a22oi_1", set_name="release",
                                    extra='reason = "too slow for CI"'), fixed("pytest", 283))
    with pytest.raises(OlraError, match="no session of set ci"):
        sample.cells("ci", path)


def test_unknown_set_fails(tmp_path):
    with pytest.raises(OlraError, match="unknown set 'nightly'"):
        sample.cells("nightly", listed(tmp_path, session("a")))


# chain sessions

@pytest.mark.parametrize("reverse", [False, True])
def test_chain_sessions_are_projected_and_listed(tmp_path, reverse):
    parts = [session("char-rc-tt-inv_1", transients=1000, cpu=0.6), chain("chain-rc-tt-inv_1"),
             chain("chain-c-tt-inv_1", variant="c", layers="[]", set_name="release",
                   extra='reason = "slow"'), session("char-c-tt-inv_1", variant="c", cpu=0.6)]
    path = listed(tmp_path, *(reversed(parts) if reverse else parts))
    # characterisation: twice 1000 x 0.6 s on 2 cores; the one chain session of CI, 200 s, runs
    # alone
    assert sample.check(path) == pytest.approx((1200 / 2 + 200) / 60)
    assert [(p.name, p.layers) for p in sample.chains("ci", path)] == [
        ("chain-rc-tt-inv_1", ("met2",))]


@pytest.mark.parametrize("reverse", [False, True])
def test_a_step_takes_its_longest_session_where_that_is_more(tmp_path, reverse):
    parts = [chain("chain-rc-tt-inv_1", transients=100, cpu=4.0),
             chain("chain-c-tt-inv_1", variant="c", transients=1, cpu=100.0),
             session("char-rc-tt-inv_1", transients=1, cpu=1.0),
             session("char-c-tt-inv_1", variant="c", transients=1, cpu=1.0)]
    path = listed(tmp_path, *(reversed(parts) if reverse else parts))
    # chains: 500 s of CPU on 2 cores is 250 s, but the 400 s session alone takes longer
    assert sample.check(path) == pytest.approx((400 + 1) / 60)


def test_a_chain_session_without_its_characterisation_fails(tmp_path):
    path = listed(tmp_path, session("char-rc-tt-inv_1"), chain("chain-c-tt-inv_1", variant="c"))
    with pytest.raises(OlraError, match="chain part chain-c-tt-inv_1: no characterisation of "
                                        "inv_1 c tt"):
        sample.chains("ci", path)


@pytest.mark.parametrize("layers", ['["met6"]', '"met2"', '["met2", "met2"]', "[1]"])
def test_a_chain_session_with_garbled_layers_fails(tmp_path, layers):
    with pytest.raises(OlraError, match="layers is a list of distinct routing layers"):
        sample.parts(listed(tmp_path, chain("chain-rc-tt-inv_1", layers=layers)))


def test_committed_chain_sessions_bisect_inv_1_on_the_first_delivered_pair():
    # buf_8's bisection moved to the release with its measured cost as the reason
    from olra.cells import delivered
    first = delivered.pairs()[0]
    parts = sample.chains("ci")
    with_layers = {(p.cell, p.variant, p.corner) for p in parts if p.layers}
    assert with_layers == {("inv_1", *first)}
    moved = [p for p in sample.chains("release") if p.cell == "buf_8" and p.layers]
    assert moved and "CHAIN-4" in moved[0].run and moved[0].reason
    assert all(p.layers == kit.LAYERS for p in parts if p.layers)
    # a chain session for every cell that CI characterises on a delivered pair, at any corner
    characterised = {(p.cell, p.variant, p.corner) for p in sample.parts()
                     if p.kind == "session" and p.set == "ci"}
    assert {(p.cell, p.variant, p.corner) for p in parts} == {
        (c, v, corner) for c, v, corner in characterised if (v, corner) in delivered.pairs()}


# missing and garbled lists

def test_missing_list_fails(tmp_path):
    with pytest.raises(OlraError, match="cannot read the CI sample list"):
        sample.parts(tmp_path / "nolist.toml")


@pytest.mark.parametrize("text, words", [
    (session("a").replace('cell = "inv_1"', 'cell = "inv_1'), "cannot read the CI sample list"),
    ("cores = 2\nbudget_min = 45\nnote = 1\n" + session("a"), "unknown keys note"),
    ("cores = 2\n" + session("a"), "has no budget_min"),
    ("budget_min = 45\n" + session("a"), "has no cores"),
    ("cores = 2\nbudget_min = 45\npart = 3\n", "list of tables"),
    ("cores = 0\nbudget_min = 45\n" + session("a"), "cores is 0"),
    ("cores = 2.5\nbudget_min = 45\n" + session("a"), "cores is not a whole number"),
    ("cores = 2\nbudget_min = -45\n" + session("a"), "budget_min is negative"),
    (session("a", extra='note = "x"'), "part a: unknown keys note"),
    (session("a").replace('run = "CI-9"\n', ""), "part a has no run"),
    (fixed("pytest", 283).replace("wall_s = 283\n", ""), "part pytest has no wall_s"),
    (session("a").replace('name = "a"\n', ""), "the name of a part is not a string"),
    (session("a").replace('"session"', '"nightly"'), "kind 'nightly' is not one of"),
    (session("a", set_name="weekly"), "set 'weekly' is not one of"),
    (session("a", set_name="release"), "part a has no reason"),
    (session("a", extra='reason = "slow"'), "part a: unknown keys reason"),
    (session("a", transients=-1), "transients is negative"),
    (session("a", transients=10.5), "transients is not a whole number"),
    (session("a", cpu='"fast"'), "cpu_s_per_transient is not a number"),
    (session("a", cpu="nan"), "cpu_s_per_transient is not a number"),
    (session("a", cpu=-0.2), "cpu_s_per_transient is negative"),
    (fixed("pytest", -1), "wall_s is negative"),
    (fixed("pytest", '"5 min"'), "wall_s is not a number"),
    (session("a", cell="nokit_1"), "unknown cell 'nokit_1'"),
    (session("a", variant="rcx"), "unknown session rcx/tt"),
    (session("a") + fixed("b", 10) + session("a", variant="c"), "parts named twice: a"),
])
def test_garbled_list_fails(tmp_path, text, words):
    top = "" if text.startswith(("cores", "budget_min")) else "cores = 2\nbudget_min = 45\n"
    with pytest.raises(OlraError, match=words):
        sample.check(listed(tmp_path, text, top=top))


# the committed list

def library_cells(path: Path) -> list[str]:
    return tomllib.loads(path.read_text())["library"]["cells"]


def full_names(cells) -> list[str]:
    return [kit.full_name(cell) for cell in cells]


def test_committed_list_fits_the_budget():
    committed = sample.read()
    assert (committed.cores, committed.budget_min) == (2, 45)
    assert sample.check() <= committed.budget_min


def test_committed_list_names_runs_of_the_summary():
    summary = (ROOT / "reports/summary.md").read_text()
    runs = set(re.findall(r"^- \*\*([A-Z0-9-]+)\*\*:", summary, re.M))
    assert {part.run for part in sample.parts()} <= runs


def test_ci_cells_are_the_default_cells_and_the_ci_configurations():
    ci = sample.cells("ci")
    for name in ("cells.toml", "plain.toml"):
        assert library_cells(ROOT / "signoff" / name) == full_names(ci), name


def test_release_cells_are_those_of_every_release_configuration():
    release = full_names(sample.cells("release"))
    configurations = [path for path in sorted((ROOT / "signoff/release").glob("*.toml"))
                      if "library" in tomllib.loads(path.read_text())]
    assert [path.name for path in configurations] == ["cells.toml", "plain.toml"]
    for path in configurations:
        assert library_cells(path) == release, (
            f"signoff/release/{path.name} lists {library_cells(path)}; olra/sample.toml builds "
            f"{release}")
    makefile = (ROOT / "Makefile").read_text()
    listed_cells = re.search(r"^RELEASE_CELLS\s*:=(.*)$", makefile, re.M).group(1).split()
    assert full_names(listed_cells) == release


def test_release_configurations_are_the_ci_ones_under_build_release():
    for name, limits in (("cells.toml", "signoff/cells.limits.toml"),
                         ("plain.toml", "signoff/plain.limits.toml")):
        ci = tomllib.loads((ROOT / "signoff" / name).read_text())
        release = tomllib.loads((ROOT / "signoff/release" / name).read_text())
        included = release["include"] if isinstance(release["include"], list) else [release["include"]]
        assert limits in included
        assert release["name"] != ci["name"]
        for entry in release["rebuilt"]:
            assert entry["committed"].startswith("lib/release/")
            assert entry["built"].startswith("build/release/lib/")
    for variant in ("rc", "c"):
        ci = (ROOT / f"signoff/cells-{variant}.corners.toml").read_text()
        release = (ROOT / f"signoff/release/cells-{variant}.corners.toml").read_text()
        assert tomllib.loads(release) == tomllib.loads(ci.replace("build/lib/", "build/release/lib/"))
    plain = tomllib.loads((ROOT / "signoff/release/plain.toml").read_text())
    ci_plain = tomllib.loads((ROOT / "signoff/plain.toml").read_text())
    assert plain["corner"] == [{**corner, "lib": [lib.replace("build/", "build/release/")
                                                  for lib in corner["lib"]]}
                               for corner in ci_plain["corner"]]
