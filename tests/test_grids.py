"""olra.cells.grids: the committed grid file, its digests, and garbled or stale copies."""
import os
from pathlib import Path

import pytest

from olra.cells import grids
from olra.core import kit
from olra.core.corner import resolve
from olra.core.errors import OlraError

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


def netlist(path, caps, name="m"):
    path.write_text(f".subckt {name} A Y VGND\nX0 Y A VGND VGND nfet w=1 l=0.15\n"
                    "R0 A A.n1 20\n" + "".join(f"{c}\n" for c in caps) + ".ends\n")
    return path


def test_netlist_parts_ignore_element_order_and_names(tmp_path):
    one = netlist(tmp_path / "one.sp", ["C0 A Y 1f", "C1 Y VGND 2f"])
    two = netlist(tmp_path / "two.sp", ["C7 VGND Y 2f", "C3 A Y 1f"])
    assert grids.netlist_parts(one, "m") == grids.netlist_parts(two, "m")
    topology, values = grids.netlist_parts(one, "m")
    assert values == {"A": [1.0, 20.0], "VGND": [2.0, 0.0], "Y": [3.0, 0.0]}


def test_netlist_topology_moves_with_a_new_element_not_a_value(tmp_path):
    one = netlist(tmp_path / "one.sp", ["C0 A Y 1f"])
    more = netlist(tmp_path / "more.sp", ["C0 A Y 1f", "C1 A VGND 1f"])
    other = netlist(tmp_path / "other.sp", ["C0 A Y 1.5f"])
    assert grids.netlist_parts(one, "m")[0] != grids.netlist_parts(more, "m")[0]
    assert grids.netlist_parts(one, "m")[0] == grids.netlist_parts(other, "m")[0]
    assert grids.netlist_parts(one, "m")[1] != grids.netlist_parts(other, "m")[1]


@pytest.mark.parametrize("rel, moved", [(1.01e-4, True), (0.99e-4, False), (1e-6, False)])
def test_values_just_past_and_inside_the_tolerance_in_both_orders(rel, moved):
    ours, theirs = {"Y": [46.1663, 1108.78]}, {"Y": [46.1663 * (1 + rel), 1108.78]}
    assert bool(grids.values_moved(ours, theirs)) is moved
    assert bool(grids.values_moved(theirs, ours)) is moved


def test_values_of_a_net_only_one_side_has_move():
    assert grids.values_moved({"Y": [1.0, 0.0]}, {}) == ["net Y only in one netlist"]


def test_grid_refined_on_other_net_values_fails_naming_the_net(tmp_path):
    path = written(tmp_path, [entry(inputs={**INPUTS, "values": {"Y": [1.0, 5.0]}},
                                    digest=grids.digest(INPUTS))])
    noisy = {**INPUTS, "values": {"Y": [1.000001, 5.0]}}
    assert grids.committed("plain", "tt", "inv_1", "A", "Y", noisy, path).holds
    with pytest.raises(OlraError, match=r"netlist values differ by more than 0.0001: C of net Y"):
        grids.committed("plain", "tt", "inv_1", "A", "Y", {**INPUTS, "values": {"Y": [1.01, 5.0]}},
                        path)


def test_net_names_that_toml_cannot_leave_bare_are_quoted(tmp_path):
    e = entry(inputs={**INPUTS, "values": {"a_27_47#": [0.45, 0.0], "A": [0.5, 953.6]}})
    (back,) = grids.read(written(tmp_path, [e]))
    assert back.inputs["values"] == {"a_27_47#": [0.45, 0.0], "A": [0.5, 953.6]}


@needs_kit
def test_digest_follows_the_netlist_and_not_its_header(tmp_path):
    text = kit.cell_spice().read_text()
    start = text.index(".subckt sky130_fd_sc_hd__inv_1 ")
    subckt = text[start:text.index(".ends", start) + 5] + "\n"
    out = tmp_path / "extract" / "c" / "sky130_fd_sc_hd__inv_1.spice"
    out.parent.mkdir(parents=True)
    out.write_text("* header one\n" + subckt)
    first = grids.inputs_of("inv_1", "c", resolve("tt"), tmp_path)
    out.write_text("* another header\n" + subckt)
    assert grids.inputs_of("inv_1", "c", resolve("tt"), tmp_path) == first
    out.write_text(subckt.replace("w=", "w=1.01*", 1))
    moved = grids.inputs_of("inv_1", "c", resolve("tt"), tmp_path)
    assert moved["netlist"] != first["netlist"] and moved["models"] == first["models"]
    assert grids.digest(moved) != grids.digest(first)


@needs_kit
def test_digest_names_the_corner_and_the_extraction(tmp_path):
    plain = grids.inputs_of("inv_1", "plain", resolve("tt"), tmp_path)
    assert plain["corner"] == "tt 1.8 V 25 degC" and plain["extraction"].startswith("none")
    assert grids.digest(plain) != grids.digest(grids.inputs_of("inv_1", "plain", resolve("ss"), tmp_path))
