"""olra.grids: the committed grid file, its digests, and garbled or stale copies."""
import os
from pathlib import Path

import pytest

from olra import grids, kit
from olra.errors import OlraError

KIT = Path(os.environ.get("PDK_ROOT", "/nokit")) / "sky130A"
needs_kit = pytest.mark.skipif(not KIT.is_dir(), reason="$PDK_ROOT/sky130A not found")
INPUTS = {"netlist": "sha256:aa", "models": "m sha256:bb", "section": "tt",
          "corner": "tt 1.8 V 25 degC", "extraction": "none: the kit's netlist"}


def entry(**change):
    fields = dict(variant="plain", corner="tt", cell="inv_1", related_pin="A", output="Y",
                  index_1=(0.01, 0.1, 1.5), index_2=(0.0005, 0.01, 0.18), holds=True,
                  digest=grids.digest(INPUTS), inputs=dict(INPUTS),
                  figures={"added_1": 0, "added_2": 0, "rounds": 0})
    fields.update(change)
    return grids.Entry(**fields)


def written(tmp_path, entries, edit=None):
    text = grids.text(entries, "olra refine")
    if edit:
        text = edit(text)
    path = tmp_path / "grids.toml"
    path.write_text(text)
    return path


def test_written_file_reads_back_equal(tmp_path):
    e = entry(index_1=(0.01, 0.0230506, 0.20239249999999998))
    (back,) = grids.read(written(tmp_path, [e]))
    assert back == e and back.inputs == INPUTS and back.figures == e.figures


def test_committed_grid_with_its_own_inputs(tmp_path):
    path = written(tmp_path, [entry()])
    assert grids.committed("plain", "tt", "inv_1", "A", "Y", INPUTS, path).index_2[-1] == 0.18


def test_grid_refined_on_another_netlist_fails_naming_it(tmp_path):
    path = written(tmp_path, [entry()])
    moved = {**INPUTS, "netlist": "sha256:cc"}
    with pytest.raises(OlraError, match=r"refined on other inputs \(netlist differ"):
        grids.committed("plain", "tt", "inv_1", "A", "Y", moved, path)


def test_grid_refined_on_another_model_section_fails(tmp_path):
    path = written(tmp_path, [entry()])
    with pytest.raises(OlraError, match=r"section differ"):
        grids.committed("plain", "tt", "inv_1", "A", "Y", {**INPUTS, "section": "ss"}, path)


def test_arc_with_no_grid_fails(tmp_path):
    path = written(tmp_path, [entry()])
    with pytest.raises(OlraError, match="no committed grid for c/tt/inv_1/A->Y"):
        grids.committed("c", "tt", "inv_1", "A", "Y", INPUTS, path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OlraError, match="cannot read the grid file"):
        grids.read(tmp_path / "none.toml")


@pytest.mark.parametrize("edit, words", [
    (lambda t: t.replace("index_1 = [", "index_1 = [2.0, "), "rises strictly"),
    (lambda t: t.replace("index_2 = [0.0005, 0.01, 0.18]", "index_2 = [0.18]"), "two or more"),
    (lambda t: t.replace("holds = true", 'holds = "yes"'), "true or false"),
    (lambda t: t.replace('section = "tt"', 'section = "ss"'), "not that of its own inputs"),
    (lambda t: t.replace("variant = ", "varient = "), "keys"),
    (lambda t: t.replace("[[grid]]", "[[grids]]"), "unknown keys"),
    (lambda t: t.replace("index_1 = [0.01", "index_1 = [0.01, 0.01"), "rises strictly"),
    (lambda t: t + "[[grid\n", "cannot read the grid file"),
])
def test_garbled_file_fails(tmp_path, edit, words):
    with pytest.raises(OlraError, match=words):
        grids.read(written(tmp_path, [entry()], edit))


def test_an_arc_with_two_grids_fails(tmp_path):
    with pytest.raises(OlraError, match="two grids"):
        grids.read(written(tmp_path, [entry(), entry(index_1=(0.01, 1.5))]))


def test_merge_replaces_the_same_arc_and_keeps_the_rest():
    old = [entry(), entry(related_pin="B")]
    new = [entry(index_1=(0.01, 1.5))]
    merged = grids.merge(old, new)
    assert sorted(e.key for e in merged) == sorted(e.key for e in old)
    assert next(e for e in merged if e.related_pin == "A").index_1 == (0.01, 1.5)


def test_subckt_text_takes_one_subckt(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text("* head\n.subckt other A\nR1 A 0 1\n.ends\n.subckt mine A Y  \n"
                    "X0 A Y m\n.ends\n")
    assert grids.subckt_text(path, "mine") == ".subckt mine A Y\nX0 A Y m\n.ends\n"
    with pytest.raises(OlraError, match="no complete .subckt absent"):
        grids.subckt_text(path, "absent")


@needs_kit
def test_digest_follows_the_netlist_and_not_its_header(tmp_path):
    src = kit.cell_spice()
    build = tmp_path
    out = build / "extract" / "c" / "sky130_fd_sc_hd__inv_1.spice"
    out.parent.mkdir(parents=True)
    text = grids.subckt_text(src, "sky130_fd_sc_hd__inv_1")
    out.write_text("* header one\n" + text)
    first = grids.inputs_of("inv_1", "c", "tt", build)
    out.write_text("* another header\n" + text)
    assert grids.inputs_of("inv_1", "c", "tt", build) == first
    out.write_text(text.replace("w=", "w=1.01*", 1))
    moved = grids.inputs_of("inv_1", "c", "tt", build)
    assert moved["netlist"] != first["netlist"] and moved["models"] == first["models"]
    assert grids.digest(moved) != grids.digest(first)


@needs_kit
def test_digest_names_the_corner_and_the_extraction(tmp_path):
    plain = grids.inputs_of("inv_1", "plain", "tt", tmp_path)
    assert plain["corner"] == "tt 1.8 V 25 degC" and plain["extraction"].startswith("none")
    assert grids.digest(plain) != grids.digest(grids.inputs_of("inv_1", "plain", "ss", tmp_path))
